"""Comparison with the kit's static OR8"""

import math
import os
from pathlib import Path

import pytest

from char import datasheet, domino_sheet, kit_pair, liberty
from char.liberty import LibertyError
from study import kit_comparison
from study.kit_comparison import Gate, StudyError

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", ""), datasheet.KIT_FOLDER)
REJECT = """# Stated noise amplitudes of the reject row of npg_or8_1
margin_mv = 30

[amplitude_mv]
tt = { 300 = 700, 500 = 650 }
ss = { 300 = 700, 500 = 650 }
ff = { 300 = 700, 500 = 650 }
"""


LIMITS = '{"300": {"limit_mv": 742.4, "worst_start_ps": -175.0}, "500": {"limit_mv": 681.0, "worst_start_ps": 25.0}}'


def reject_file(folder, text=REJECT, name="npg_or8_1"):
    path = Path(folder, name, "reject.toml")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def limit_files(folder, texts=None):
    """A folder of CORNER/NAME.reject.json for both own cells, as char/reject.py writes them."""
    for corner in ("tt", "ss", "ff"):
        for name in kit_comparison.OWN_CELLS:
            path = Path(folder, corner, f"{name}.reject.json")
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text((texts or {}).get((corner, name), LIMITS))
    return Path(folder)


def kit_library(corner="tt"):
    return datasheet.read_library(KIT / "lib" / datasheet.KIT_LIBRARIES[corner])


# Picking the fastest candidate

@pytest.mark.parametrize("delays, picked", [({"nor4": 0.25, "nor2": 0.21}, "nor2"), ({"nor4": 0.21, "nor2": 0.25}, "nor4")])
def test_the_fastest_candidate_is_picked_in_either_order(delays, picked):
    assert kit_comparison.fastest(delays, {"nor4": 30.0, "nor2": 40.0}) == picked


@pytest.mark.parametrize("areas, picked", [({"a": 30.0, "b": 40.0}, "a"), ({"a": 40.0, "b": 30.0}, "b")])
def test_a_tie_goes_to_the_smaller_area(areas, picked):
    assert kit_comparison.fastest({"a": 0.2, "b": 0.2}, areas) == picked


def test_a_candidate_without_a_delay_fails():
    with pytest.raises(StudyError):
        kit_comparison.fastest({"a": 0.2, "b": math.nan}, {"a": 1.0, "b": 1.0})
    with pytest.raises(StudyError):
        kit_comparison.fastest({}, {})


# Transfer curves

def sweep(function, vdd=1.2, step=0.001):
    return [(index * step, function(index * step)) for index in range(round(vdd / step) + 1)]


def parabola(level):
    """0 V up to 0.3 V, then 5 (v - 0.3)^2, held at 1.2 V; its slope is 1 at 0.3 + 1 / (2 * 5) = 0.4 V."""
    return min(1.2, 5 * max(0.0, level - 0.3) ** 2)


def test_the_unity_gain_point_of_a_parabola():
    # a finite difference of a parabola is its slope at the middle of the step, so the point is exact
    assert kit_comparison.unity_gain(sweep(parabola)) == pytest.approx(0.4, abs=1e-9)
    assert kit_comparison.unity_gain(sweep(lambda level: 1.2 - parabola(level)), sign=-1) == pytest.approx(0.4, abs=1e-9)


def test_the_unity_gain_point_of_a_broken_line():
    # slope 0.5 from 0.5 V and 4 from 0.6 V, so the slope passes 1 at the knee of 0.6 V, within a step
    def line(level):
        return min(1.2, 0.5 * max(0.0, level - 0.5) + 3.5 * max(0.0, level - 0.6))

    assert kit_comparison.unity_gain(sweep(line)) == pytest.approx(0.6, abs=0.001)


def test_the_margins_of_a_parabola():
    found = kit_comparison.margins(sweep(lambda level: 0.01 + parabola(level) * 1.19 / 1.2), 1.2)
    assert found["vol"] == pytest.approx(0.01)
    assert found["vil"] == pytest.approx(0.3 + 1.2 / 1.19 / 10, abs=1e-9)
    assert found["nml"] == pytest.approx(found["vil"] - 0.01)

    # X reaches 0.12 V where 0.01 + 5 (v - 0.3)^2 * 1.19 / 1.2 = 0.12
    assert found["reject"] == pytest.approx(0.3 + math.sqrt(0.11 * 1.2 / 1.19 / 5), abs=1e-5)


def test_a_curve_that_never_reaches_unity_gain_fails():
    with pytest.raises(StudyError, match="never reaches a slope"):
        kit_comparison.unity_gain(sweep(lambda level: 0.9 * level))
    with pytest.raises(StudyError, match="starts at a slope"):
        kit_comparison.unity_gain(sweep(lambda level: 1.1 * level))


def test_a_curve_that_never_reaches_ten_percent_fails():
    def stuck(level):
        return min(0.1, parabola(level))

    with pytest.raises(StudyError, match="never reaches"):
        kit_comparison.crossing(sweep(stuck), 0.12)
    with pytest.raises(StudyError):
        kit_comparison.margins(sweep(stuck), 1.2)
    with pytest.raises(StudyError, match="already"):
        kit_comparison.crossing(sweep(lambda level: 0.2 + parabola(level)), 0.12)


def test_a_garbled_sweep_output_fails():
    with pytest.raises(StudyError):
        kit_comparison.read_curves(" v-sweep v(x0)\n 0 0\n 0.001 nan?\n", 1)
    with pytest.raises(StudyError):
        kit_comparison.read_curves(" v-sweep v(x0) v(x1)\n 0 0 0\n 0.001 0\n", 2)
    with pytest.raises(StudyError):
        kit_comparison.read_curves("", 1)


# Stated amplitudes, read by char/reject.py as the bench and the datasheet read them

def both_reject_files(folder, npg=REJECT, fk=REJECT):
    reject_file(folder, npg, "npg_or8_1")
    reject_file(folder, fk, "fk_or8_1")
    return limit_files(folder / "reject")


def test_the_stated_amplitudes_and_margins_are_read(tmp_path):
    folder = both_reject_files(tmp_path, fk=REJECT.replace("margin_mv = 30", "margin_mv = 40"))
    found, margins = kit_comparison.read_limits(kit_comparison.OWN_CELLS, folder, tmp_path, ["tt", "ss", "ff"])
    assert margins == {"npg_or8_1": 30, "fk_or8_1": 40}
    assert found["npg_or8_1"]["ss"][300][0] == pytest.approx(700) and found["fk_or8_1"]["ss"][500][0] == pytest.approx(650)


@pytest.mark.parametrize("text", [
    REJECT.replace("ff = { 300 = 700, 500 = 650 }\n", ""),
    REJECT.replace("tt = { 300 = 700, 500 = 650 }", "tt = { 300 = 700 }"),
    REJECT.replace("500 = 650 }\nff", "500 = \"650\" }\nff"),
    REJECT.replace("margin_mv = 30\n", ""),
    REJECT.replace("tt =", "nokit ="),
    REJECT.replace("[amplitude_mv]", "amplitude_mv"),
])
def test_a_missing_corner_or_duration_or_a_garbled_file_fails(tmp_path, text):
    folder = both_reject_files(tmp_path, fk=text)
    with pytest.raises(StudyError):
        kit_comparison.read_limits(kit_comparison.OWN_CELLS, folder, tmp_path, ["tt", "ss", "ff"])


def test_a_missing_reject_file_fails(tmp_path):
    folder = limit_files(tmp_path / "reject")
    with pytest.raises(StudyError, match="missing"):
        kit_comparison.read_limits(kit_comparison.OWN_CELLS, folder, tmp_path, ["tt"])
    assert kit_comparison.main(["--cells", str(tmp_path), "--work", str(tmp_path / "work"),
                                "--out", str(tmp_path / "page.md")]) == 1
    assert not (tmp_path / "page.md").exists()


# Measured limits, as the datasheet reads them

def test_the_limits_pair_each_stated_amplitude_with_its_measurement(tmp_path):
    for name in kit_comparison.OWN_CELLS:
        reject_file(tmp_path, name=name)
    found, _ = kit_comparison.read_limits(kit_comparison.OWN_CELLS, limit_files(tmp_path / "reject"), tmp_path,
                                          ["tt", "ss", "ff"])
    assert list(found) == ["npg_or8_1", "fk_or8_1"]
    assert found["fk_or8_1"]["ss"][300] == (pytest.approx(700), pytest.approx(742.4))
    assert found["npg_or8_1"]["ff"][500] == (pytest.approx(650), pytest.approx(681.0))


@pytest.mark.parametrize("texts, words", [
    ({("ss", "fk_or8_1"): None}, "missing"),
    ({("tt", "npg_or8_1"): "{"}, "cannot read"),
    ({("ff", "fk_or8_1"): LIMITS.replace('"500"', '"400"')}, "cannot read"),
    ({("tt", "fk_or8_1"): LIMITS.replace("742.4", '"high"')}, "cannot read"),
    ({("tt", "fk_or8_1"): LIMITS.replace("742.4", "-1")}, "no limit"),
])
def test_missing_or_garbled_limits_fail(tmp_path, texts, words):
    for name in kit_comparison.OWN_CELLS:
        reject_file(tmp_path, name=name)
    folder = limit_files(tmp_path / "reject", {key: text for key, text in texts.items() if text is not None})
    for (corner, name), text in texts.items():
        if text is None:
            Path(folder, corner, f"{name}.reject.json").unlink()
    with pytest.raises(StudyError, match=words):
        kit_comparison.read_limits(kit_comparison.OWN_CELLS, folder, tmp_path, ["tt", "ss", "ff"])


def test_limits_without_a_reject_file_or_of_a_cell_that_is_no_domino_gate_fail(tmp_path):
    reject_file(tmp_path)
    folder = limit_files(tmp_path / "reject")
    with pytest.raises(StudyError, match="fk_or8_1/reject.toml is missing"):
        kit_comparison.read_limits(kit_comparison.OWN_CELLS, folder, tmp_path, ["tt"])
    with pytest.raises(StudyError, match="no domino gate"):
        kit_comparison.read_limits(["npg_dly_1"], folder, tmp_path, ["tt"])


def test_the_page_fails_without_the_measured_limits(tmp_path):
    for name in kit_comparison.OWN_CELLS:
        reject_file(tmp_path, name=name)
    assert kit_comparison.main(["--cells", str(tmp_path), "--reject", str(tmp_path / "none"),
                                "--work", str(tmp_path / "work"), "--out", str(tmp_path / "page.md")]) == 1
    assert not (tmp_path / "page.md").exists()


# Ranking the domino gates

@pytest.mark.parametrize("values, highest, leading", [
    ({"npg": 642.4, "fk": 701.3}, True, ["fk"]),
    ({"npg": 701.3, "fk": 642.4}, True, ["npg"]),
    ({"npg": 398.3, "fk": 402.0}, False, ["npg"]),
    ({"npg": 402.0, "fk": 398.3}, False, ["fk"]),
    ({"npg": 610, "fk": 610}, True, ["npg", "fk"]),
    ({"npg": 610, "fk": 610, "other": 600}, True, ["npg", "fk"]),
])
def test_the_leader_is_found_in_either_order(values, highest, leading):
    assert kit_comparison.leaders(values, highest) == leading


@pytest.mark.parametrize("values", [{}, {"npg": 610, "fk": math.nan}, {"npg": "610", "fk": 600}, {"npg": True}])
def test_ranking_without_figures_fails(values):
    with pytest.raises(StudyError):
        kit_comparison.leaders(values)


@pytest.mark.parametrize("points, sentence", [
    ([["fk"]] * 6, "The measured limit is higher for fk at every corner and duration."),
    ([["npg"]] * 4 + [["fk"]] * 2, "Of the 6 pairs of corner and duration, the measured limit is higher for npg at 4 "
                                   "and for fk at 2."),
    ([["fk"]] * 5 + [["npg", "fk"]], "Of the 6 pairs of corner and duration, the measured limit is higher for fk at 5, "
                                     "and the same for both at 1."),
    ([["npg", "fk"]] * 6, "The measured limit is the same for npg and fk at every corner and duration."),
])
def test_the_ranking_sentence_counts_the_leads(points, sentence):
    assert kit_comparison.ranking("measured limit", "higher", points, ["npg", "fk"]) == sentence


def test_the_ranking_of_three_gates_counts_the_ties():
    points = [["a"], ["a", "b"], ["b", "c"]]
    assert kit_comparison.ranking("measured limit", "highest", points, ["a", "b", "c"]) == (
        "Of the 3 pairs of corner and duration, the measured limit is highest for a at 1, and the same for more than "
        "one gate at 2.")


def side_by_side(npg_limit=642.4, fk_limit=701.3, npg_delay=0.3983, fk_delay=0.4012, fk_margin=30.0):
    """The side-by-side section of made-up figures: fk_or8_1 states 40 mV more than npg_or8_1 everywhere."""
    limits = {name: {corner: {duration: (stated, limit) for duration in (300, 500)} for corner in ("tt", "ss", "ff")}
              for name, stated, limit in (("npg_or8_1", 610, npg_limit), ("fk_or8_1", 650, fk_limit))}
    own = {name: {"tt": {("delay", 0.1): delay}} for name, delay in (("npg_or8_1", npg_delay), ("fk_or8_1", fk_delay))}
    comparison = {"own": own, "corners": ["tt", "ss", "ff"]}
    margins = {"npg_or8_1": 30.0, "fk_or8_1": fk_margin}
    return kit_comparison.side_lines(comparison, margins, limits)


@pytest.mark.parametrize("npg_limit, fk_limit, leader", [(642.4, 701.3, "fk_or8_1"), (701.3, 642.4, "npg_or8_1"),
                                                         (642.4, 642.4, "equal")])
def test_the_side_by_side_table_names_the_higher_limit_in_either_order(npg_limit, fk_limit, leader):
    lines = side_by_side(npg_limit, fk_limit)
    print("\n".join(lines))
    rows = [line for line in lines if line.startswith("| tt | 300 ps")]
    assert rows == [f"| tt | 300 ps | 610 mV | {npg_limit:.1f} mV | 650 mV | {fk_limit:.1f} mV | {leader} |"]
    assert "The stated amplitude is higher for fk_or8_1 at every corner and duration." in "\n".join(lines)


@pytest.mark.parametrize("fk_margin, sentence", [
    (30.0, "The reject.toml of each gate gives a margin of 30 mV."),
    (40.0, "The reject.toml of npg_or8_1 gives a margin of 30 mV. "
           "The reject.toml of fk_or8_1 gives a margin of 40 mV."),
])
def test_the_margins_are_given_once_when_they_are_equal(fk_margin, sentence):
    assert sentence in side_by_side(fk_margin=fk_margin)


@pytest.mark.parametrize("npg_delay, fk_delay, sentence", [
    (0.3983, 0.4012, "npg_or8_1 is faster than fk_or8_1 by 2.9 ps (0.7%)."),
    (0.4012, 0.3983, "fk_or8_1 is faster than npg_or8_1 by 2.9 ps (0.7%)."),
    (0.4012, 0.4012, "It is the same for npg_or8_1 and fk_or8_1."),
])
def test_the_faster_gate_at_tt_is_named_in_either_order(npg_delay, fk_delay, sentence):
    lines = side_by_side(npg_delay=npg_delay, fk_delay=fk_delay)
    assert lines[-1].endswith(sentence)
    assert f"| CLK to Z at tt, 100 fF | {npg_delay * 1e3:.1f} ps | {fk_delay * 1e3:.1f} ps |" in lines


# Liberty

def test_a_garbled_or_partial_own_liberty_fails(tmp_path):
    for name in kit_comparison.OWN_CELLS:
        reject_file(tmp_path, name=name)
    figures = limit_files(tmp_path / "reject")
    text = (ROOT / "lib" / "feedforward_domino_tt.lib").read_text()
    garbled = tmp_path / "feedforward_domino_tt.lib"
    garbled.write_text(text[:len(text) // 2])
    with pytest.raises(LibertyError):
        kit_comparison.build([garbled], tmp_path, tmp_path / "work", reject_folder=figures)
    with pytest.raises(StudyError, match="ss, ff"):
        kit_comparison.build([ROOT / "lib" / "feedforward_domino_tt.lib"], tmp_path, tmp_path / "work",
                             reject_folder=figures)


def test_a_cell_without_its_clock_arc_fails():
    library = liberty.read("library (x) { cell (npg_or8_1) { area : 1; cell_leakage_power : 1; "
                           "pin (CLK) { direction : input; capacitance : 0.007; } pin (Z) { direction : output; } } }")
    with pytest.raises(LibertyError):
        kit_comparison.own_figures(library, "npg_or8_1")


def made_up_library(first_fall=0.1, first_rise=0.3, second_rise=0.05, second_fall=0.4):
    """A NOR2, a NAND2 and an AND2, with one value for every entry of each table."""
    def tables(pin, sense, delays, power):
        return (f'timing () {{ related_pin : "{pin}"; timing_sense : {sense}; '
                + " ".join(f'{kind} (t) {{ values ("{value}, {value}", "{value}, {value}"); }}' for kind, value in delays)
                + f' }} internal_power () {{ related_pin : "{pin}"; '
                + " ".join(f'{kind} (t) {{ values ("{value}, {value}", "{value}, {value}"); }}' for kind, value in power)
                + " }")

    nor = " ".join(tables(pin, "negative_unate", (("cell_rise", first_rise), ("cell_fall", first_fall),
                                                  ("rise_transition", 0.05), ("fall_transition", 0.05)),
                          (("rise_power", 0.001), ("fall_power", 0.002))) for pin in "AB")
    nand = " ".join(tables(pin, "negative_unate", (("cell_rise", second_rise), ("cell_fall", second_fall),
                                                   ("rise_transition", 0.05), ("fall_transition", 0.05)),
                           (("rise_power", 0.010), ("fall_power", 0.020))) for pin in "AB")
    both = " ".join(tables(pin, "positive_unate", (("cell_rise", 0.1), ("cell_fall", 0.1),
                                                   ("rise_transition", 0.05), ("fall_transition", 0.05)),
                           (("rise_power", 0.001), ("fall_power", 0.001))) for pin in "AB")
    pins = "pin (A) { direction : input; capacitance : 0.002; } pin (B) { direction : input; capacitance : 0.003; }"
    return liberty.read(f"""library (small) {{
  lu_table_template (t) {{ variable_1 : input_net_transition; variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 1"); index_2 ("0.001, 1"); }}
  cell (nor) {{ {pins} pin (Y) {{ direction : output; {nor} }} }}
  cell (nand) {{ {pins} pin (Y) {{ direction : output; {nand} }} }}
  cell (and) {{ {pins} pin (Y) {{ direction : output; {both} }} }}
}}""")


def test_a_nor_into_nand_path_takes_the_nor_fall_and_the_nand_rise(monkeypatch):
    monkeypatch.setattr(kit_comparison, "INPUTS", 4)
    library = made_up_library()
    route = kit_comparison.slowest_path(library, Gate(("nor", "nor"), "nand"), 0.08, 0.01)
    assert route.delay == pytest.approx(0.1 + 0.05)
    assert kit_comparison.path_energy(library, Gate(("nor", "nor"), "nand"), route, 0.08, 0.005) == pytest.approx(0.033)

    # swap the edges of both stages and the path follows them
    swapped = made_up_library(first_fall=0.3, first_rise=0.1, second_rise=0.4, second_fall=0.05)
    assert kit_comparison.slowest_path(swapped, Gate(("nor", "nor"), "nand"), 0.08, 0.01).delay == pytest.approx(0.7)


def test_a_gate_that_does_not_rise_with_its_input_fails(monkeypatch):
    monkeypatch.setattr(kit_comparison, "INPUTS", 4)
    with pytest.raises(LibertyError, match="does not rise"):
        kit_comparison.slowest_path(made_up_library(), Gate(("and", "and"), "nand"), 0.08, 0.01)
    with pytest.raises(LibertyError, match="inputs"):
        kit_comparison.slowest_path(made_up_library(), Gate(("nor",), "nand"), 0.08, 0.01)


def test_the_candidates_of_the_kit():
    names = [gate.name for gate in kit_comparison.candidates(kit_library())]
    assert names == ["two sg13g2_nor4_1 into sg13g2_nand2_1", "two sg13g2_nor4_1 into sg13g2_nand2_2",
                     "two sg13g2_nor4_2 into sg13g2_nand2_1", "two sg13g2_nor4_2 into sg13g2_nand2_2",
                     "four sg13g2_nor2_1 into sg13g2_nand4_1", "four sg13g2_nor2_2 into sg13g2_nand4_1",
                     "two sg13g2_nor3_1 and one sg13g2_nor2_1 into sg13g2_nand3_1",
                     "two sg13g2_nor3_2 and one sg13g2_nor2_2 into sg13g2_nand3_1"]


def bilinear(library, cell, related, kind, slew, load):
    """One table of the kit read apart from the study's code: find the cell around the point, then weigh its four
    corners."""
    group = [timing for timing in library.one("cell", cell).one("pin", "X").all("timing")
             if timing.attributes["related_pin"] == related][0].one(kind)
    slews, loads, rows = liberty.table(library, group)
    i = max(index for index in range(len(slews) - 1) if slews[index] <= slew)
    j = max(index for index in range(len(loads) - 1) if loads[index] <= load)
    x = (slew - slews[i]) / (slews[i + 1] - slews[i])
    y = (load - loads[j]) / (loads[j + 1] - loads[j])
    low = rows[i][j] + y * (rows[i][j + 1] - rows[i][j])
    high = rows[i + 1][j] + y * (rows[i + 1][j + 1] - rows[i + 1][j])
    return low + x * (high - low)


def test_the_kit_pair_at_80_ps_and_5_ff_against_a_hand_calculation():
    library = kit_library()
    paths = []
    for second_pin in "AB":
        between = float(library.one("cell", "sg13g2_or2_1").one("pin", second_pin).attributes["capacitance"])
        for first_pin in "ABCD":
            first = bilinear(library, "sg13g2_or4_1", first_pin, "cell_rise", 0.08, between)
            handed = bilinear(library, "sg13g2_or4_1", first_pin, "rise_transition", 0.08, between)
            paths.append(first + bilinear(library, "sg13g2_or2_1", second_pin, "cell_rise", handed, 0.005))
    slowest = max(paths)
    print(f"kit pair at tt, 80 ps, 5 fF: {slowest * 1000:.2f} ps from the tables read directly")

    found = kit_comparison.gate_figures(library, kit_comparison.PAIR)["delay", 0.005]
    assert found == pytest.approx(slowest, abs=1e-6)
    assert found == pytest.approx(kit_pair.pair_delay(library, 0.08, 0.005)[0], abs=1e-9)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_the_pair_of_this_study_is_that_of_char_kit_pair(corner):
    library = kit_library(corner)
    found = kit_comparison.gate_figures(library, kit_comparison.PAIR)
    for load in kit_comparison.LOADS:
        assert found["delay", load] == kit_pair.pair_delay(library, kit_comparison.SLEW, load)[0]


# The page

def test_the_committed_page_is_a_fresh_regeneration(tmp_path):
    """Fails while cells/npg_or8_1/reject.toml or the page is missing, so that the page is never left stale."""
    text = kit_comparison.build(kit_comparison.OWN_LIBS, ROOT / "cells", tmp_path / "work")
    assert kit_comparison.PAGE.is_file(), "study/kit_comparison.md is missing; run python study/kit_comparison.py"
    assert kit_comparison.PAGE.read_text() == text, "study/kit_comparison.md is stale; run python study/kit_comparison.py"


def test_the_datasheet_table_has_a_column_for_each_gate():
    """The datasheet of npg_or8_1 asks for its own column only."""
    own_files = datasheet.own_libraries(kit_comparison.OWN_LIBS)
    comparison = kit_comparison.compare(own_files, datasheet.kit_libraries(os.environ["PDK_ROOT"], own_files),
                                        ["npg_or8_1"])
    lines = kit_comparison.comparison_lines(comparison)
    assert lines[0].count("|") == 6 and "npg_or8_1, CLK to Z" in lines[0]
    assert all(line.count("|") == 5 for line in lines[lines.index("") + 1:])
    assert len([line for line in lines if line.startswith("| tt | 100 fF")]) == 1


def test_the_slew_and_loads_are_those_of_the_datasheet():
    assert (kit_comparison.SLEW, kit_comparison.LOADS) == (domino_sheet.SLEW, domino_sheet.LOADS)
