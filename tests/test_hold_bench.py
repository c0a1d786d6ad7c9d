"""Hold testbench of npg_or8_1: waveforms, records and the threshold search"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from benches import hold
from benches.hold import BenchError
from char import spec

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build/extracted/npg_or8_1.spice"
VDD = 1.2


def rows():
    """{row name: row} of the sign-off configuration and its locked limits."""
    return spec.rows()


def hold_wave(f=(), z=(), clk=None, a0=None):
    """A table over the f_hold case's window whose F and Z take the given values at evenly spaced times."""
    case = hold.cases(VDD)[0]
    count = max(len(f), len(z))
    times = [case.start + (case.stop - case.start) * index / (count - 1) for index in range(count)]
    return {"time": times, "v(xdut.f)": list(f) or [VDD] * count, "v(z)": list(z) or [VDD] * count,
            "v(clk)": clk or [VDD] * count, "v(a0)": a0 or [VDD] * count}, case


def write_table(path, names, rows_of_values):
    lines = [" ".join(f"{name:<20}" for name in names)]
    lines += [" ".join(f"{value: .12e}" for value in values) for values in rows_of_values]
    path.write_text("\n".join(lines) + "\n")
    return path


# Picking the worst

@pytest.mark.parametrize("dips", [(1.15, 1.19), (1.19, 1.15)], ids=["deeper_first", "deeper_last"])
def test_the_lowest_f_and_z_are_picked_in_either_order(dips):
    levels = [VDD, dips[0], VDD, VDD, dips[1], VDD]
    table, case = hold_wave(f=levels, z=levels)
    lowest, end, crossed = hold.f_hold(table, case, 0.6)
    assert lowest == pytest.approx(1.15) and end == pytest.approx(VDD) and crossed is None
    assert hold.z_hold(table, case) == pytest.approx(1.15)


@pytest.mark.parametrize("peaks", [(0.02, 0.05), (0.05, 0.02)], ids=["higher_last", "higher_first"])
def test_the_highest_z_after_precharge_is_picked_in_either_order(peaks):
    case = hold.cases(VDD)[2]
    times = [case.start + step * 0.25e-9 for step in range(7)]
    table = {"time": times, "v(z)": [0, peaks[0], 0, 0, peaks[1], 0, 0]}
    assert hold.precharge_low(table, case) == pytest.approx(0.05)


def test_a_dip_between_two_samples_of_the_window_edge_is_interpolated():
    case = hold.cases(VDD)[1]
    table = {"time": [0, case.start - 1e-9, case.start + 1e-9, case.stop], "v(z)": [VDD, 1.0, 1.1, VDD]}
    # halfway between 1.0 and 1.1 at the window's start
    assert hold.z_hold(table, case) == pytest.approx(1.05)


# Cases just past each limit

def test_f_one_millivolt_below_the_threshold_fails_the_f_hold_row():
    limit = rows()["f_hold"]["min"]
    level = 0.6
    table, case = hold_wave(f=[VDD, level - 0.001, level + 0.2, VDD])
    lowest, _, crossed = hold.f_hold(table, case, level)
    figures = dict(hold.figures(level, {"f_hold": (lowest, VDD, crossed), "z_hold": VDD, "precharge_low": 0.0,
                                        "precharge_a0": (250e-12, VDD)}, VDD))
    print(f"margin {figures['f_margin_mv']:.3f} mV against the row's {limit} mV, crossing at {crossed:.4g} s")
    assert figures["f_margin_mv"] == pytest.approx(-1) and figures["f_margin_mv"] < limit
    assert crossed is not None

    # and 1 mV above it passes
    table, case = hold_wave(f=[VDD, level + 0.001, VDD])
    assert (hold.f_hold(table, case, level)[0] - level) * 1e3 == pytest.approx(1)


@pytest.mark.parametrize("row, results, name, value", [
    ("z_hold", {"z_hold": 0.899 * VDD}, "z_low_pct", 89.9),
    ("precharge_hold", {"precharge_low": 0.101 * VDD}, "precharge_z_high_pct", 10.1),
    ("precharge_hold_delay_ff", {"precharge_a0": (289e-12, VDD)}, "precharge_delay_ps", 289),
], ids=["z_89.9", "precharge_10.1", "delay_ff_289"])
def test_a_figure_just_past_its_row_fails_it(row, results, name, value):
    passing = {"f_hold": (VDD, VDD, None), "z_hold": VDD, "precharge_low": 0.0, "precharge_a0": (250e-12, VDD)}
    figures = dict(hold.figures(0.6, passing | results, VDD))
    limits = rows()[row]
    print(f"{name} = {figures[name]:.4g} against {limits}")
    assert figures[name] == pytest.approx(value)
    if "min" in limits:
        assert figures[name] < limits["min"]
    else:
        assert figures[name] > limits["max"]


def test_every_hold_row_runs_at_125_c():
    for name in ("precharge_hold", "precharge_hold_delay_tt", "precharge_hold_delay_ss", "precharge_hold_delay_ff",
                 "f_hold", "z_hold"):
        assert rows()[name]["at"] == {"temp": 125}, name


def test_a_z_that_never_rises_or_an_a0_that_falls_fails_the_delay():
    case = hold.cases(VDD)[3]
    times = [case.start, case.start + 0.05e-9, case.start + 0.1e-9, case.start + 0.5e-9, case.stop]
    clk = [0, VDD / 2, VDD, VDD, VDD]
    good = {"time": times, "v(clk)": clk, "v(a0)": [VDD] * 5, "v(z)": [0, 0, 0.2, VDD, VDD]}
    delay, end = hold.precharge_a0(good, case, VDD)
    assert delay == pytest.approx(0.1e-9 + 0.4e-9 * (0.6 - 0.2) / 1.0 - 0.05e-9) and end == pytest.approx(VDD)
    with pytest.raises(BenchError, match="did not rise"):
        hold.precharge_a0(good | {"v(z)": [0, 0, 0.2, 0.5, 0.5]}, case, VDD)
    with pytest.raises(BenchError, match="A0 was not high"):
        hold.precharge_a0(good | {"v(a0)": [VDD, VDD, 0.3, VDD, VDD]}, case, VDD)


# Records and tables

def records(*lines):
    return "\n".join(["ngspice banner", *lines])


def test_a_complete_run_is_read():
    found = hold.read_records(records("@temperature 125", "@threshold 0.601991 17", "@done"))
    assert hold.threshold(found) == pytest.approx(0.601991)
    assert found["temperature"] == [125.0]


@pytest.mark.parametrize("text, words", [
    (records("@temperature 125", "@threshold 0.6 17"), "did not reach its end"),
    (records("@temperature 125", "@threshold 0.6 17", "@done 1"), "cannot read"),
    (records("@temperature 125", "@unresolved bracket", "@done"), "did not resolve its bracket"),
    (records("@temperature 125", "@threshold O.6 17", "@done"), "cannot read"),
    (records("@temperature 125", "@threshold nan 17", "@done"), "not finite"),
    (records("@temperature 125", "@threshold", "@done"), "cannot read"),
    (records("@temperature 125", "@surprise 1", "@done"), "cannot read"),
    (records("@temperature 125", "@temperature 25", "@done"), "cannot read"),
    (records("@threshold 0.6 17", "@done"), "no temperature"),
    (records("@temperature  125", "@done"), "cannot read"),
    ("", "did not reach its end"),
])
def test_a_garbled_or_missing_record_fails(text, words):
    with pytest.raises(BenchError, match=words):
        hold.read_records(text)


def test_a_threshold_run_without_its_threshold_fails():
    with pytest.raises(BenchError, match="no threshold"):
        hold.threshold(hold.read_records(records("@temperature 125", "@done")))
    with pytest.raises(BenchError, match="no threshold"):
        hold.threshold(hold.read_records(records("@temperature 125", "@threshold 0.6", "@done")))


def test_a_run_at_another_temperature_fails():
    hold.check_temperature("f_hold", {"temperature": [125.0]}, 125)
    with pytest.raises(BenchError, match="ran at 27 C, not at 125 C"):
        hold.check_temperature("f_hold", {"temperature": [27.0]}, 125)


def test_a_waveform_table_is_read(tmp_path):
    path = write_table(tmp_path / "wave.txt", ["time", "v(clk)", "v(xdut.f)"], [(0, 0, 1.2), (1e-9, 1.2, 1.1)])
    assert hold.read_wave(path) == {"time": [0, 1e-9], "v(clk)": [0, 1.2], "v(xdut.f)": [1.2, 1.1]}


@pytest.mark.parametrize("text, words", [
    ("time v(z)\n0 0\n1e-9 l.2\n", "cannot read the line"),
    ("time v(z)\n0 0\n1e-9\n", "cannot read the line"),
    ("time v(z)\n0 0\n1e-9 nan\n", "cannot read the line"),
    ("v(z) time\n0 0\n1e-9 1\n", "has the header"),
    ("time v(z)\n0 0\n", "no increasing time"),
    ("time v(z)\n1e-9 0\n0 1\n", "no increasing time"),
    ("", "is empty"),
])
def test_a_garbled_waveform_table_fails(tmp_path, text, words):
    (tmp_path / "wave.txt").write_text(text)
    with pytest.raises(BenchError, match=words):
        hold.read_wave(tmp_path / "wave.txt")


def test_a_missing_table_column_or_window_fails(tmp_path):
    with pytest.raises(BenchError, match="no waveform table"):
        hold.read_wave(tmp_path / "wave.txt")
    table, case = hold_wave(f=[VDD, VDD])
    del table["v(xdut.f)"]
    with pytest.raises(BenchError, match="no column"):
        hold.f_hold(table, case, 0.6)
    table, case = hold_wave(z=[VDD, VDD])
    table["time"][-1] -= 1e-9
    with pytest.raises(BenchError, match="does not cover"):
        hold.z_hold(table, case)


def test_a_failing_ngspice_run_fails_the_bench(tmp_path):
    fake = tmp_path / "ngspice"
    fake.write_text("#!/bin/sh\necho '@temperature 125'\necho 'Error: unknown subckt: npg_or8_1'\necho '@done'\n")
    fake.chmod(0o755)
    with pytest.raises(BenchError, match="unknown subckt"):
        hold.run("f_hold", "* deck\n", tmp_path / "runs", str(fake))
    fake.write_text("#!/bin/sh\necho '@temperature 125'\necho '@done'\nexit 3\n")
    with pytest.raises(BenchError, match="exited with 3"):
        hold.run("f_hold", "* deck\n", tmp_path / "runs", str(fake))
    fake.write_text("#!/bin/sh\necho '@temperature 125'\n")
    with pytest.raises(BenchError, match="did not reach its end"):
        hold.run("f_hold", "* deck\n", tmp_path / "runs", str(fake))


# Decks

def pwl_times(line):
    body = re.search(r"pwl\((.*)\)", line)[1].split()
    return [float(word) for word in body[::2]]


@pytest.mark.parametrize("case", hold.cases(VDD), ids=lambda case: case.name)
def test_every_source_is_in_order_and_the_fine_steps_cover_the_evaluation(case):
    text = hold.transient_deck(case, "header.spice", "cells.spice")
    for line in (line for line in text.splitlines() if "pwl(" in line):
        times = pwl_times(line)
        assert all(later > earlier for earlier, later in zip(times, times[1:])), line
    steps = pwl_times(next(line for line in text.splitlines() if line.startswith("Vsteps")))[1:]
    assert steps[0] < case.edge and steps[-1] >= case.edge + hold.EVALUATION - 1e-15
    assert max(later - earlier for earlier, later in zip(steps, steps[1:])) <= hold.FINE_STEP * 1.001
    assert f"tran 10p {case.stop:.9g} 0 5e-09" in text


def test_every_control_comparison_is_a_word():
    circuit, *rest = hold.cell_threshold(Path("header.spice"), Path("cells.spice"), VDD)
    control = hold.threshold_deck(circuit, *rest).split(".control")[1]
    assert ">" not in control.replace('echo "', "") and "<" not in control


# The threshold search in ngspice

def toy(expression, folder, iterations=hold.ITERATIONS):
    """Records of a threshold search on a behavioural source out = expression of v(in), without kit models."""
    circuit = ("Vin in 0 dc 0", f"Bout out 0 v={expression}")
    deck = hold.threshold_deck(circuit, "vin", "in", "out", 0.0, VDD, iterations)
    print(f"searching out = {expression} with {iterations} steps")
    return hold.run("threshold", deck, folder)[0]


def test_the_search_finds_the_crossing_of_a_toy_inverter(tmp_path):
    found = toy("1.2 - 1.5 * v(in)", tmp_path)
    print(f"threshold {hold.threshold(found):.6f} V after {found['threshold'][1]:g} steps")
    assert hold.threshold(found) == pytest.approx(1.2 / 2.5, abs=hold.RESOLUTION)
    assert found["threshold"][1] <= hold.ITERATIONS


@pytest.mark.parametrize("expression", ["v(in) + 0.1", "v(in) - 0.1", "0.5 * v(in) + 1.3"],
                         ids=["always_above", "always_below", "above_at_the_rail"])
def test_a_search_that_cannot_bracket_fails(tmp_path, expression):
    with pytest.raises(BenchError, match="did not resolve its bracket"):
        toy(expression, tmp_path)


def test_a_search_that_runs_out_of_steps_fails(tmp_path):
    with pytest.raises(BenchError, match="did not resolve its bisection"):
        toy("1.2 - 1.5 * v(in)", tmp_path, iterations=5)


# The threshold on the extracted netlist against a plain DC sweep

def test_the_bisection_matches_a_dc_sweep_of_the_extracted_inverter(tmp_path):
    assert NETLIST.is_file(), f"{NETLIST.relative_to(ROOT)} is missing; run make first"
    models = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")
    header = tmp_path / "header.spice"
    header.write_text(f".lib {models}/cornerMOSlv.lib mos_tt\n.temp 125\n.param vdd={VDD}\n")
    circuit, source, forced, output, low, high = hold.cell_threshold(header, NETLIST, VDD)

    # Bisect as the bench does
    found = hold.run("threshold", hold.threshold_deck(circuit, source, forced, output, low, high), tmp_path)[0]
    hold.check_temperature("threshold", found, 125)
    bisected = hold.threshold(found)

    # Sweep the same forced F in 0.5 mV steps and interpolate where Z equals F
    deck = "\n".join(["* npg_or8_1 output inverter, DC sweep", *circuit, ".control", "set num_threads=1",
                      f"dc {source} 0 {VDD} 0.5m", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
                      f"wrdata sweep.txt v({forced}) v({output})", "quit 0", ".endc", ".end", ""])
    folder = tmp_path / "sweep"
    folder.mkdir()
    (folder / "deck.sp").write_text(deck)
    shutil.copy(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit"), folder / ".spiceinit")
    environment = os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True, text=True,
                            timeout=300)
    assert result.returncode == 0 and not re.search(r"(?i)\berror\b", result.stdout + result.stderr), result.stdout
    lines = (folder / "sweep.txt").read_text().split("\n")
    columns = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    forced_levels = [row[1] for row in columns]
    difference = [row[2] - row[1] for row in columns]
    assert len(columns) > 2000
    index = next(index for index in range(1, len(columns)) if difference[index - 1] > 0 >= difference[index])
    swept = forced_levels[index - 1] + difference[index - 1] / (difference[index - 1] - difference[index]) * \
        (forced_levels[index] - forced_levels[index - 1])
    print(f"tt, 125 C: bisection {bisected * 1e3:.3f} mV, DC sweep {swept * 1e3:.3f} mV")
    assert bisected == pytest.approx(swept, abs=2e-3)


@pytest.mark.parametrize("argv", [[], ["nokit"], ["npg_dly_1"], ["npg_or8_1", "fk_or8_1"]])
def test_the_bench_refuses_anything_but_one_domino_gate(argv, capsys):
    assert hold.main(argv) == 1
    assert "FAILED" in capsys.readouterr().err


def test_the_kept_node_of_the_gate_is_forced_probed_and_named():
    circuit, source, forced, output, low, high = hold.cell_threshold("h", "c", VDD, "fk_or8_1", "g")
    assert "Vforce xsecond.g 0 dc 0" in circuit and forced == "xsecond.g" and circuit[2].endswith(" fk_or8_1")
    deck = hold.transient_deck(hold.cases(VDD)[0], "h", "c", "fk_or8_1", "g")
    assert "v(xdut.g)" in deck and "Xdut A0 A1 A2 A3 A4 A5 A6 A7 CLK Z VDD VSS fk_or8_1" in deck
    names = [name for name, _ in hold.figures(0.6, {"f_hold": (1.1, 1.1, None), "z_hold": VDD, "precharge_low": 0.0,
                                                  "precharge_a0": (3e-10, VDD)}, VDD, "g")]
    assert names[1:3] == ["g_low_v", "g_margin_mv"]
