"""Constraint testbench of npg_or8_1: searches, records and Liberty reading"""

import dataclasses
import os
import re
import sys
from pathlib import Path

import pytest

from benches import constraints
from benches.constraints import BenchError
from char import liberty
from char.liberty import LibertyError

VDD = 1.2


def records(*lines):
    return "\n".join(["ngspice banner", *lines])


def test_a_resolved_search_is_read():
    limit, other, checks = constraints.read_search(records("@limit 1.9e-11 1.93e-11 12", "@check at_setup 1.2",
                                                           "@check past_limit 2e-7", "@done"))
    assert (limit, other) == (1.9e-11, 1.93e-11)
    assert checks == {"at_setup": 1.2, "past_limit": 2e-7}


@pytest.mark.parametrize("text, words", [
    (records("@unresolved bracket", "@done"), "did not resolve its bracket"),
    (records("@limit 1e-11 1.1e-11 9"), "did not reach its end"),
    (records("@check at_setup 1.2", "@done"), "no limit"),
    (records("@limit 1e-11 l.1e-11 9", "@done"), "cannot read"),
    (records("@limit 1e-11 9", "@done"), "cannot read"),
    (records("@limit 1e-11 1.1e-11 9", "@check at_setup nan", "@done"), "not finite"),
    (records("@limit 1e-11 1.1e-11 9", "@surprise 1", "@done"), "cannot read"),
    ("", "no limit"),
])
def test_an_unresolved_garbled_or_missing_search_fails(text, words):
    with pytest.raises(BenchError, match=words):
        constraints.read_search(text)


@pytest.mark.parametrize("passing_low", [True, False])
def test_the_bracket_widens_away_from_the_passing_end(passing_low):
    search = constraints.Search("probe", ("Vx x 0 {shift}",), 1e-9, "meas tran score find v(x) at=1e-10",
                                "result gt 0.5", passing_low, low=-1e-11, high=2e-11)
    text = constraints.deck(search, "header.spice", "cells.spice", VDD)
    good, bad = (-1e-11, 2e-11) if passing_low else (2e-11, -1e-11)
    assert f"let good = {good:.6g}" in text and f"let bad = {bad:.6g}" in text
    sign = "-" if passing_low else "+"
    assert f"let good = bad {sign} span" in text
    assert f"let bad = good {'+' if passing_low else '-'} span" in text

    # Every comparison is a word, because > and < redirect output in ngspice's control language
    control = text.split(".control")[1]
    assert ">" not in control.replace('echo "', "") and "<" not in control


def test_each_row_reports_the_margin_with_the_right_sense():
    # a limit 19 ps after CLK and a setup of 5 ps before it leave 24 ps
    assert constraints.figures("window", 5e-12, 19e-12, {"at_setup": 1.2, "past_limit": 0.0}, VDD)[0] == \
        ("window_margin_ps", pytest.approx(24))
    # a measured low phase of 280 ps and a stated 300 ps leave 20 ps; the other order is negative
    assert constraints.figures("clk_low_width", 300e-12, 280e-12, {"at_liberty": 0, "short": 1}, VDD)[0][1] == \
        pytest.approx(20)
    assert constraints.figures("clk_low_width", 280e-12, 300e-12, {"at_liberty": 0, "short": 1}, VDD)[0][1] == \
        pytest.approx(-20)
    assert constraints.figures("hold", 600e-12, 94e-12, {"at_contract": 1.2}, VDD)[1] == \
        ("hold_inside_contract_ps", pytest.approx(506))
    with pytest.raises(BenchError):
        constraints.figures("nokit", 1e-12, 1e-12, {}, VDD)


def library(first, second, first_values=(0.01, 0.02), second_values=(0.03, 0.04, 0.05)):
    """A one-pin Liberty whose setup tables grow 1 ps along the first index and 10 ps along the second."""
    rows = [", ".join(f"{0.001 * i + 0.01 * j:.3f}" for j in range(len(second_values))) for i in range(len(first_values))]
    values = ", ".join(f'"{row}"' for row in rows)
    return liberty.read(f"""library (probe) {{
  lu_table_template (check) {{ variable_1 : {first}; variable_2 : {second};
    index_1 ("{', '.join(map(str, first_values))}"); index_2 ("{', '.join(map(str, second_values))}"); }}
  cell (npg_or8_1) {{
    pin (A0) {{ direction : input;
      timing () {{ related_pin : "CLK"; timing_type : setup_rising;
        rise_constraint (check) {{ values ({values}); }} fall_constraint (check) {{ values ({values}); }} }} }}
    pin (CLK) {{ direction : input; clock : true;
      timing () {{ related_pin : "CLK"; timing_type : min_pulse_width;
        rise_constraint (width) {{ index_1 ("0.02, 0.08, 0.4"); values ("0.6, 0.62, 0.7"); }}
        fall_constraint (width) {{ index_1 ("0.02, 0.08, 0.4"); values ("0.3, 0.32, 0.4"); }} }} }}
  }}
}}""")


def test_constraint_tables_are_read_in_either_template_order():
    plain = constraints.constraint_tables(library("constrained_pin_transition", "related_pin_transition"), "A0",
                                          "setup_rising")["rise_constraint"]
    assert plain[0] == pytest.approx([1e-11, 2e-11]) and plain[1] == pytest.approx([3e-11, 4e-11, 5e-11])
    assert plain[2][1][2] == pytest.approx(0.021e-9)

    # the same figures with the indices exchanged must land on the same input and CLK slews
    turned = constraints.constraint_tables(library("related_pin_transition", "constrained_pin_transition",
                                                   (0.03, 0.04, 0.05), (0.01, 0.02)), "A0", "setup_rising")["rise_constraint"]
    assert turned[0] == pytest.approx([1e-11, 2e-11]) and turned[1] == pytest.approx([3e-11, 4e-11, 5e-11])
    assert turned[2][1][2] == pytest.approx(0.012e-9)


def test_missing_checks_and_widths_fail():
    probe = library("constrained_pin_transition", "related_pin_transition")
    with pytest.raises(LibertyError, match="hold_falling"):
        constraints.constraint_tables(probe, "A0", "hold_falling")
    with pytest.raises(LibertyError):
        constraints.constraint_tables(probe, "A1", "setup_rising")
    with pytest.raises(LibertyError, match="uses the template variables"):
        constraints.constraint_tables(library("input_net_transition", "related_pin_transition"), "A0", "setup_rising")
    widths = constraints.pulse_widths(probe)
    assert sorted(widths["high"]) == pytest.approx([0.02e-9, 0.08e-9, 0.4e-9])
    assert [widths["high"][slew] for slew in sorted(widths["high"])] == pytest.approx([0.6e-9, 0.62e-9, 0.7e-9])
    assert sorted(widths["low"].values()) == pytest.approx([0.3e-9, 0.32e-9, 0.4e-9])
    clock = probe.one("cell", "npg_or8_1").one("pin", "CLK")
    clock.one("timing").one("fall_constraint").attributes["values"] = "0.3, 0.32"
    with pytest.raises(LibertyError, match="2 values for 3 slews"):
        constraints.pulse_widths(probe)
    clock.groups.clear()
    with pytest.raises(LibertyError, match="0 min_pulse_width"):
        constraints.pulse_widths(probe)


def test_a_failing_ngspice_run_fails_the_search(tmp_path):
    fake = tmp_path / "ngspice"
    fake.write_text("#!/bin/sh\necho '@limit 1e-11 1.1e-11 9'\necho 'Error: unknown subckt: npg_or8_1'\necho '@done'\n")
    fake.chmod(0o755)
    search = constraints.rise_setup("A0", 1e-10, 1e-10, 2e-11, VDD)
    with pytest.raises(BenchError, match="unknown subckt"):
        constraints.run(search, tmp_path / "header.spice", tmp_path / "cells.spice", VDD, tmp_path / "runs", str(fake))
    fake.write_text("#!/bin/sh\necho '@limit 1e-11 1.1e-11 9'\necho '@done'\nexit 3\n")
    with pytest.raises(BenchError, match="exited with 3"):
        constraints.run(search, tmp_path / "header.spice", tmp_path / "cells.spice", VDD, tmp_path / "runs", str(fake))


def test_a_check_skipped_at_the_floor_gives_no_short_figure():
    limit, _, checks = constraints.read_search(records("@limit 6.67e-10 6.67e-10 3", "@check at_liberty 0.001",
                                                       "@check short skipped", "@done"))
    assert checks["short"] is None
    names = [name for name, _ in constraints.figures("clk_low_width", 6.9e-10, limit, checks, VDD)]
    assert names == ["low_margin_ps", "low_at_liberty_pct"]
    text = constraints.deck(constraints.low_width(4e-10, 7e-10, VDD), "header.spice", "cells.spice", VDD)
    assert f"let floor = {4e-10 / 0.6 + 1e-12:.6g}" in text and "if check lt floor + 5e-12" in text
    assert ".param shift=8e-10" in text


@pytest.mark.parametrize("search", [constraints.rise_setup("A0", 2e-11, 4e-10, 1e-11, VDD),
                                    constraints.low_width(4e-10, 7e-10, VDD),
                                    constraints.fall_setup(2e-11, 8e-11, 1e-11, 2.5e-10, VDD)],
                         ids=["rise", "low_width", "fall_scan"])
def test_every_control_vector_is_made_before_it_is_read(search):
    control = constraints.deck(search, "header.spice", "cells.spice", VDD).split(".control")[1].splitlines()
    made = {"result"}
    for line in control:
        words = line.split()
        if words[:2] == ["meas", "tran"]:
            made.add(words[2])
        if words[:1] in (["while"], ["if"]):
            names = [word for word in words[1:] if word.isidentifier() and word not in ("eq", "lt", "gt", "le", "ge", "ne",
                                                                                         "and", "or", "not", "abs")]
            assert set(names) <= made, f"{line.strip()!r} reads {set(names) - made} before it is made"
        if words[:1] == ["let"]:
            made.add(words[1])


@pytest.mark.parametrize("warning", ["Warning from checkvalid: vector ends_ok is not available or has zero length.",
                                     "Warning : voltage source va0 has non-increasing PWL time points."])
def test_a_warning_that_voids_the_run_fails_the_search(tmp_path, warning):
    fake = tmp_path / "ngspice"
    fake.write_text(f"#!/bin/sh\necho '{warning}'\necho '@limit 1e-11 1.1e-11 9'\necho '@done'\n")
    fake.chmod(0o755)
    search = constraints.rise_setup("A0", 1e-10, 1e-10, 2e-11, VDD)
    with pytest.raises(BenchError, match=warning.split(":")[-1].strip()[:20]):
        constraints.run(search, tmp_path / "header.spice", tmp_path / "cells.spice", VDD, tmp_path / "runs", str(fake))


def pwl_times(line, shift):
    """Time points of a PWL source with shift put in, in s."""
    body = re.search(r"pwl\((.*)\)", line)[1]
    words = re.findall(r"\{[^}]*\}|\S+", body)
    return [eval(word.strip("{}").replace("shift", repr(shift)), {"__builtins__": {}, "max": max}) for word in words[::2]]


@pytest.mark.parametrize("search", [
    constraints.rise_setup("A0", 2e-11, 4e-10, 2e-10, VDD), constraints.fall_setup(4e-10, 2e-11, 1e-10, 2.5e-10, VDD),
    constraints.low_width(2e-11, 3e-10, VDD), constraints.low_width(4e-10, 7e-10, VDD),
    constraints.high_width("A0", 2e-11, 7e-10, VDD), constraints.high_width("A0", 4e-10, 7e-10, VDD),
    constraints.physical_hold("A0", 2e-11, 4e-10, 0.0, VDD)],
    ids=["rise", "fall", "low_fast", "low_slow", "high_fast", "high_slow", "hold"])
def test_every_edge_is_in_order_at_the_first_shift_and_at_the_floor(search):
    text = constraints.deck(search, "header.spice", "cells.spice", VDD)
    first = float(re.search(r"(?m)^\.param shift=(\S+)$", text)[1])

    # a search whose failing end moves down is held at its floor, so that floor must be a legal waveform too
    assert search.passing_low or search.floor > -constraints.CLK_EDGE
    shifts = [first] + ([] if search.passing_low else [search.floor])
    for line in (line for line in text.splitlines() if "pwl(" in line):
        for shift in shifts:
            times = pwl_times(line, shift)
            assert all(later > earlier for earlier, later in zip(times, times[1:])), (line, shift, times)


# The judged window of Z

@pytest.mark.parametrize("measure, z, expected", [
    (constraints.lowest_z(1.013e-9, 2e-9), "0 0 0.95n 0 1.05n 1.2 2n 1.2", 0.756),  # rising at the start
    (constraints.lowest_z(1.013e-9, 2e-9), "0 1.2 1.2n 1.2 1.3n 0.3 1.4n 1.2 2n 1.2", 0.3),  # a dip inside
    ("\n".join(constraints.highest_z("1.013e-9", "2e-9")), "0 1.2 0.95n 1.2 1.05n 0 2n 0", 0.444),  # falling at the start
    ("\n".join(constraints.highest_z("1.013e-9", "2e-9")), "0 0 1.2n 0 1.3n 0.3 1.4n 0 2n 0", 0.3),  # a glitch inside
], ids=["lowest_rising_at_start", "lowest_dip_inside", "highest_falling_at_start", "highest_glitch_inside"])
def test_the_judged_z_takes_the_window_start_and_any_dip_or_glitch(tmp_path, measure, z, expected):
    """Runs ngspice on a source standing in for Z, with a coarse time step that puts no point at the window's start."""
    if not Path(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/ngspice/.spiceinit").is_file():
        pytest.fail("PDK_ROOT must name the kit, whose .spiceinit every ngspice run of the project takes")
    deck = "\n".join(["* judged Z probe", f"vz z 0 pwl({z})", "rz z 0 1k", ".control",
                      "tran 40p 2n", measure, 'echo "@score $&score"', ".endc", ".end"])
    from char.ngspice import launch
    text, code, _ = launch(deck, tmp_path / "probe")
    found = re.findall(r"(?m)^@score (\S+)$", text)
    print(text[-400:])
    assert code == 0 and len(found) == 1
    assert float(found[0]) == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("argv", [[], ["nokit"], ["npg_dly_1"], ["npg_or8_1", "fk_or8_1"]])
def test_the_bench_refuses_anything_but_one_domino_gate(argv, capsys):
    assert constraints.main(argv) == 1
    assert "FAILED" in capsys.readouterr().err


def test_a_search_deck_instantiates_the_gate_it_is_given():
    search = constraints.rise_setup("A0", 2e-11, 8e-11, 1e-11, VDD)
    assert "Xdut A0 A1 A2 A3 A4 A5 A6 A7 CLK Z VDD VSS fk_or8_1" in constraints.deck(search, "h", "c", VDD, "fk_or8_1")
    assert constraints.deck(search, "h", "c", VDD).count(" npg_or8_1") == 2


# The fall setup after an evaluation, and both constraints together

def case_text(*lines):
    return "\n".join(["ngspice banner", *lines])


def test_a_case_score_is_read():
    assert constraints.read_case(case_text("@check together_20_80 0.0052", "@done"), "together_20_80") == 0.0052


@pytest.mark.parametrize("text, words", [
    (case_text("@check together_20_80 0.0052"), "did not reach its end"),
    (case_text("@done"), "no score"),
    (case_text("@check together_20_400 0.0052", "@done"), "cannot read"),
    (case_text("@check together_20_80 O.0052", "@done"), "cannot read"),
    (case_text("@check together_20_80 nan", "@done"), "not finite"),
    (case_text("@check together_20_80 0.1", "@check together_20_80 0.2", "@done"), "cannot read"),
    ("", "no score"),
])
def test_a_garbled_or_missing_case_fails(text, words):
    with pytest.raises(BenchError, match=words):
        constraints.read_case(text, "together_20_80")


def test_the_fall_follows_an_evaluation_and_the_stated_low_phase():
    job = constraints.fall_setup(8e-11, 2e-11, -5e-11, 2.5e-10, VDD)
    clk = next(line for line in job.sources if line.startswith("Vclk"))
    times = pwl_times(clk, 5e-11)
    half = 2e-11 / 0.6 / 2
    fall, again = constraints.CLK_EDGE + constraints.FIRST_EVALUATION, constraints.CLK_EDGE + constraints.FIRST_EVALUATION + 2.5e-10
    assert times[1:7] == pytest.approx([constraints.CLK_EDGE - half, constraints.CLK_EDGE + half, fall - half, fall + half,
                                        again - half, again + half])

    # every input is high until it falls, with its 50% crossing at the shift from the second CLK rise
    inputs = [line for line in job.sources if line.startswith("VA")]
    assert len(inputs) == 8
    for line in inputs:
        assert f"pwl(0 {VDD:g} " in line
        start, end = pwl_times(line, 5e-11)[1:3]
        assert (start + end) / 2 == pytest.approx(again + 5e-11)


@pytest.mark.parametrize("shift", [-1e-9, -2e-10])
def test_an_earlier_fall_stretches_the_low_phase_and_never_starts_before_clk_falls(shift):
    search = constraints.fall_setup(8e-11, 2e-11, 1e-10, 2.5e-10, VDD)
    fall = constraints.CLK_EDGE + constraints.FIRST_EVALUATION
    clk = next(line for line in search.sources if line.startswith("Vclk"))
    again = sum(pwl_times(clk, shift)[5:7]) / 2
    assert again - fall == pytest.approx(max(2.5e-10, 8e-11 / 0.6 / 2 - shift))
    for line in (line for line in search.sources if line.startswith("VA")):
        start, end = pwl_times(line, shift)[1:3]
        assert start >= fall - 1e-15 and (start + end) / 2 == pytest.approx(again + shift)
    assert search.stop > again + constraints.HIGH_PHASE


def test_a_first_evaluation_that_left_z_low_fails_the_trial():
    search = constraints.fall_setup(8e-11, 2e-11, 1e-10, 2.5e-10, VDD)
    lines = search.measure.splitlines()
    assert lines[0] == f"meas tran first find v(z) at={constraints.CLK_EDGE + constraints.FIRST_EVALUATION:.6g}"
    assert lines[1] == f"meas tran again when v(clk)={VDD / 2:.6g} rise=2"
    assert lines[-3:] == [f"if first lt {0.9 * VDD:.6g}", f"  let score = {VDD:g}", "end"]


def test_the_check_at_the_stated_fall_setup_is_also_the_together_figure():
    found = dict(constraints.figures("setup_fall", 1e-11, 3e-11, {"at_setup": 0.06, "past_limit": 0.3}, VDD))
    assert found["together_pct"] == found["fall_at_setup_pct"] == pytest.approx(5)
    assert found["fall_past_limit_pct"] == pytest.approx(25) and found["fall_margin_ps"] == pytest.approx(40)


def test_a_case_deck_runs_its_one_case_on_the_gate_it_is_given():
    case = constraints.low_evaluate(2e-11, 2.5e-10, VDD)
    text = constraints.case_deck(case, "header.spice", "cells.spice", VDD, "fk_or8_1")
    assert ".param shift=2.5e-10" in text and "tran 10p " in text and 'echo "@check low_evaluate_20 $&score"' in text
    assert "Xdut A0 A1 A2 A3 A4 A5 A6 A7 CLK Z VDD VSS fk_or8_1" in text


def test_the_low_part_plans_the_low_widths_alone():
    probe = library("constrained_pin_transition", "related_pin_transition", (0.02, 0.08), (0.02, 0.08, 0.4))
    found = constraints.plan(probe, VDD, parts="low")
    assert [row for row, _, _ in found] == ["clk_low_width"] * 3 + ["clk_low_evaluate"] * 3
    assert sorted(stated for _, stated, _ in found) == pytest.approx([0.3e-9, 0.3e-9, 0.32e-9, 0.32e-9, 0.4e-9, 0.4e-9])
    with pytest.raises(BenchError, match="no part"):
        constraints.plan(probe, VDD, parts="nokit")


def test_a_fall_table_at_a_clk_slew_with_no_low_width_fails():
    widths = {0.02e-9: 0.3e-9, 0.08e-9: 0.32e-9}
    assert constraints.width_at(widths, 0.08e-9) == 0.32e-9
    with pytest.raises(LibertyError, match="0.4 ps"):
        constraints.width_at(widths, 0.4e-12)


def test_the_bench_refuses_an_unknown_part(capsys):
    assert constraints.main(["npg_or8_1", "nokit"]) == 1
    assert "FAILED" in capsys.readouterr().err


def probe_search(island, step=40e-12):
    """A search on a source that reads back the shift: it passes below 950 ps, and also fails from 300 to 400 ps
    with island."""
    measure = ["meas tran level find v(s) at=1e-10", "let score = 1", "if level gt 9.5e-10", "  let score = 0", "end"]
    if island:
        measure += ["if (level gt 3e-10) & (level lt 4e-10)", "  let score = 0", "end"]
    return constraints.Search("probe", ("Vs s 0 {shift}", "Rs s 0 1k"), 2e-10, "\n".join(measure), "result gt 0.5",
                              True, low=1e-10, high=2e-9, step=step, checks=(("past_limit", "limit + 1e-12"),))


@pytest.mark.parametrize("island, start, expected", [(True, 1e-10, 3e-10), (False, 1e-10, 9.5e-10),
                                                     (False, 1.2e-9, 9.5e-10)], ids=["island", "plain", "from_above"])
def test_a_scan_stops_at_the_first_failure_above_its_start(tmp_path, island, start, expected):
    cell = tmp_path / "cells.spice"
    cell.write_text(".subckt npg_or8_1 A0 A1 A2 A3 A4 A5 A6 A7 CLK Z VDD VSS\nR1 A0 VSS 1k\n.ends\n")
    (tmp_path / "header.spice").write_text(f".param vdd={VDD}\n")
    search = dataclasses.replace(probe_search(island), low=start)
    limit, other, checks = constraints.run(search, tmp_path / "header.spice", cell, VDD, tmp_path / "runs")
    print(f"limit {limit * 1e12:.2f} ps, other end {other * 1e12:.2f} ps")
    assert expected - constraints.RESOLUTION - 1e-15 <= limit <= expected + 1e-15
    assert checks["past_limit"] == 0


def test_only_a_search_whose_low_end_passes_can_scan():
    with pytest.raises(BenchError, match="can scan"):
        constraints.deck(dataclasses.replace(probe_search(False), passing_low=False), "h", "c", VDD)


def test_every_deck_integrates_as_the_characteriser_does():
    search = constraints.fall_setup(2e-11, 8e-11, 1e-11, 2.5e-10, VDD)
    case = constraints.low_evaluate(2e-11, 2.5e-10, VDD)
    for text in (constraints.deck(search, "h", "c", VDD), constraints.case_deck(case, "h", "c", VDD)):
        lines = text.splitlines()
        assert lines[3] == ".option method=gear reltol=1e-4 chgtol=1e-16 seed=1"
