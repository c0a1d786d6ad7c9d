"""Noise limit against the window tau"""

import random
from pathlib import Path

import pytest

from char import ngspice
from char.corners import CORNERS
from study import tau_window
from study.tau_window import Passing, Point, StudyError

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "extracted" / "npg_or8_1.spice"
LIMITS = {"tt": (115.0, 175.0), "ss": (180.0, 270.0), "ff": (80.0, 120.0)}
STATED = {name: {300: 610.0, 500: 610.0} for name in CORNERS}
CONFIGURED = {"tt": (115.0, 143.0), "ss": (180.0, 224.0), "ff": (80.0, 99.0)}


# Netlist copies and figures of a run

SUBCKT = """* made up
.subckt npg_or8_1 clk p vdd vss
X0 n3 clk vss vss sg13_lv_nmos w=0.42u l=0.13u
X1 p n3 vss vss sg13_lv_nmos w=0.74u l=0.13u
.ends npg_or8_1
"""


def test_the_capacitor_goes_inside_the_subcircuit(tmp_path):
    source = tmp_path / "source.spice"
    source.write_text(SUBCKT)
    lines = tau_window.stretched(source, "npg_or8_1", 2.5, tmp_path / "copy.spice").read_text().splitlines()
    assert lines[-2:] == ["Ctau_window n3 VSS 2.5f", ".ends npg_or8_1"]
    assert lines[:-2] == SUBCKT.splitlines()[:-1]


@pytest.mark.parametrize("text, words", [
    (None, "missing"),
    (SUBCKT.replace("n3", "n4"), "connects to the net n3"),
    (SUBCKT.replace(".ends npg_or8_1\n", ""), "no whole .subckt"),
    (SUBCKT.replace("npg_or8_1", "other_or8"), "no whole .subckt"),
])
def test_a_netlist_without_the_net_or_the_cell_fails(tmp_path, text, words):
    source = tmp_path / "source.spice"
    if text is not None:
        source.write_text(text)
    with pytest.raises(StudyError, match=words):
        tau_window.stretched(source, "npg_or8_1", 2.0, tmp_path / "copy.spice")


def test_a_measured_figure_is_read():
    assert tau_window.measured("tau_cell            =  1.444683e-10 targ=  7.9e-10 trig=  6.5e-10\n", "tau_cell") \
        == pytest.approx(1.444683e-10)


@pytest.mark.parametrize("text", [
    "", "tau_ps = 1.2e2\ntau_ps = 1.3e2\n", "tau_ps = abc\n", "tau_ps = -1.2e2\n",
    "tau_ps = 1.2e2\nError: measure tau_rise failed\n",
])
def test_a_missing_or_garbled_figure_fails(text):
    with pytest.raises(StudyError):
        tau_window.measured(text, "tau_ps")


# Inputs of the page

def test_the_tau_rows_and_stated_amplitudes_are_read():
    assert tau_window.bounds() == CONFIGURED
    assert set(tau_window.amplitudes()) == set(CORNERS)


def test_a_configuration_without_a_tau_row_fails(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "tau_tt"\nmin = 115\nmax = 175\n[[spec]]\nname = "tau_ss"\nmin = 180\n')
    with pytest.raises(StudyError, match="tau_ss"):
        tau_window.bounds(config)
    with pytest.raises(StudyError, match="missing"):
        tau_window.bounds(tmp_path / "none.toml")
    with pytest.raises(StudyError, match="missing"):
        tau_window.amplitudes(tmp_path / "reject.toml")


# Largest passing tau

def test_a_crossing_between_two_points_is_interpolated():
    points = [(100.0, 650.0), (120.0, 630.0), (140.0, 600.0)]
    found = tau_window.largest_passing(points, 610.0)
    assert found.kind == "between"
    assert found.tau == pytest.approx(120.0 + 20.0 * 20.0 / 30.0)


def test_the_order_of_the_points_does_not_matter():
    points = [(100.0, 650.0), (120.0, 630.0), (140.0, 600.0), (160.0, 580.0)]
    expected = tau_window.largest_passing(points, 610.0)
    shuffled = points[:]
    random.Random(1).shuffle(shuffled)
    for order in (points[::-1], shuffled, [points[2], points[0], points[3], points[1]]):
        assert tau_window.largest_passing(order, 610.0) == expected


def test_a_limit_below_the_floor_at_the_first_point_is_reported_as_such():
    assert tau_window.largest_passing([(120.0, 590.0), (100.0, 609.9)], 610.0) == Passing("before first", 100.0)


def test_no_crossing_lies_beyond_the_last_point():
    assert tau_window.largest_passing([(120.0, 640.0), (100.0, 650.0)], 610.0) == Passing("beyond last", 120.0)


def test_a_limit_at_the_floor_passes_and_just_below_fails():
    at = tau_window.largest_passing([(100.0, 650.0), (120.0, 610.0), (140.0, 600.0)], 610.0)
    assert at == Passing("between", 120.0)
    below = tau_window.largest_passing([(100.0, 650.0), (120.0, 609.9), (140.0, 600.0)], 610.0)
    assert below.kind == "between" and below.tau < 120.0


def test_the_first_crossing_counts_even_if_the_limit_rises_again():
    found = tau_window.largest_passing([(100.0, 650.0), (120.0, 600.0), (140.0, 650.0)], 610.0)
    assert found.kind == "between" and found.tau == pytest.approx(116.0)


@pytest.mark.parametrize("points", [[], [(100.0, 650.0), (100.0, 640.0)], [(100.0, float("nan")), (120.0, 600.0)]])
def test_points_that_cannot_be_interpolated_fail(points):
    with pytest.raises(StudyError):
        tau_window.largest_passing(points, 610.0)


# Converting tau in the cell to the tau row's figure

def test_tau_in_the_cell_converts_between_steps():
    pairs = [(150.0, 130.0), (140.0, 120.0), (160.0, 145.0)]
    assert tau_window.convert(145.0, pairs) == pytest.approx(125.0)
    assert tau_window.convert(155.0, pairs) == pytest.approx(137.5)
    assert tau_window.convert(160.0, pairs) == pytest.approx(145.0)


@pytest.mark.parametrize("value, pairs", [
    (139.0, [(140.0, 120.0), (150.0, 130.0)]),
    (161.0, [(140.0, 120.0), (160.0, 130.0)]),
    (145.0, [(140.0, 120.0), (150.0, 120.0)]),
    (145.0, [(140.0, 130.0), (150.0, 120.0)]),
])
def test_a_conversion_outside_the_steps_or_on_a_flat_step_fails(value, pairs):
    with pytest.raises(StudyError):
        tau_window.convert(value, pairs)


# Verdicts

def corner_points(name, rows):
    """Points of one corner from (added fF, tau in the cell, tau row, limit 300, limit 500)."""
    return [Point(name, added, cell, row, {300: first, 500: second}, {300: -150.0, 500: -350.0})
            for added, cell, row, first, second in rows]


def three_corners(tt_rows):
    passing = [(0, 100.0, 90.0, 650.0, 650.0), (2, 150.0, 140.0, 640.0, 640.0), (4, 300.0, 280.0, 630.0, 630.0)]
    return (corner_points("tt", tt_rows) + corner_points("ss", passing) + corner_points("ff", passing))


@pytest.mark.parametrize("first, second", [(590.0, 620.0), (620.0, 590.0)])
def test_the_duration_with_the_smaller_passing_tau_governs(first, second):
    rows = [(0, 140.0, 120.0, 650.0, 650.0), (2, 160.0, 140.0, 630.0, 630.0), (4, 180.0, 160.0, first, second),
            (6, 200.0, 180.0, 590.0, 590.0)]
    judged = tau_window.verdicts(tau_window.check(three_corners(rows), LIMITS), LIMITS, STATED)
    each, governing, in_row, stands = judged["tt"]
    assert governing == min(each.values(), key=lambda passing: passing.tau)
    assert governing == Passing("between", 170.0)
    assert in_row == pytest.approx(150.0) and not stands
    assert judged["ss"][3] and judged["ff"][3]


def test_the_bound_stands_just_above_the_upper_bound_and_not_just_below():
    # the limit meets the stated amplitude exactly at the middle step, so its tau row figure is the largest passing tau
    rows = [(0, 140.0, 120.0, 650.0, 650.0), (2, 160.0, 175.2, 610.0, 610.0), (4, 180.0, 195.2, 590.0, 590.0)]
    assert tau_window.verdicts(tau_window.check(three_corners(rows), LIMITS), LIMITS, STATED)["tt"][3]
    rows[1] = (2, 160.0, 174.8, 610.0, 610.0)
    assert not tau_window.verdicts(tau_window.check(three_corners(rows), LIMITS), LIMITS, STATED)["tt"][3]


@pytest.mark.parametrize("rows, words", [
    ([(0, 140.0, 120.0, 650.0, 650.0)], "1 points"),
    ([(2, 140.0, 120.0, 650.0, 650.0), (4, 190.0, 180.0, 640.0, 640.0)], "no point without"),
    ([(0, 140.0, 120.0, 650.0, 650.0), (2, 190.0, 175.0, 640.0, 640.0)], "short of the upper bound"),
])
def test_figures_that_do_not_span_the_tau_row_fail(rows, words):
    with pytest.raises(StudyError, match=words):
        tau_window.check(three_corners(rows), LIMITS)


def test_a_corner_without_figures_fails():
    points = [point for point in three_corners([(0, 140.0, 120.0, 650.0, 650.0), (2, 190.0, 180.0, 640.0, 640.0)])
              if point.corner != "ff"]
    with pytest.raises(StudyError, match="0 points at ff"):
        tau_window.check(points, LIMITS)


# Recorded figures

def test_the_recorded_figures_read_back(tmp_path):
    points = three_corners([(0, 140.0, 120.0, 650.0, 650.0), (2, 190.0, 180.0, 640.0, 640.0)])
    tau_window.write_csv(points, tmp_path / "figures.csv")
    assert tau_window.read_csv(tmp_path / "figures.csv") == points


@pytest.mark.parametrize("change", [
    lambda text: text.replace("corner,", "corners,", 1),
    lambda text: text.replace("650.0", "6x0.0", 1),
    lambda text: text.replace("650.0,", "", 1),
    lambda text: text.replace("\ntt,", "\nhot,", 1),
    lambda text: text.replace("650.0", "nan", 1),
    lambda text: text + text.splitlines()[1] + "\n",
    lambda text: "",
])
def test_a_garbled_record_fails(tmp_path, change):
    path = tmp_path / "figures.csv"
    tau_window.write_csv(three_corners([(0, 140.0, 120.0, 650.0, 650.0), (2, 190.0, 180.0, 640.0, 640.0)]), path)
    path.write_text(change(path.read_text()))
    with pytest.raises(StudyError):
        tau_window.read_csv(path)


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(StudyError, match="missing"):
        tau_window.read_csv(tmp_path / "figures.csv")
    assert tau_window.main(["--from-csv", "--csv", str(tmp_path / "figures.csv"), "--out", str(tmp_path / "page.md")]) == 1
    assert not (tmp_path / "page.md").exists()


def test_the_committed_page_is_the_generators_output(tmp_path):
    out = tmp_path / "tau_window.md"
    assert tau_window.main(["--from-csv", "--out", str(out)]) == 0
    assert out.read_text() == tau_window.PAGE.read_text(), "run python study/tau_window.py --from-csv and commit the page"
    print(out.read_text())


# Against a plain transient

def crossing(times, values, level):
    """First rising crossing of level, linear between samples."""
    for index in range(1, len(times)):
        if values[index - 1] < level <= values[index]:
            return times[index - 1] + (level - values[index - 1]) * (times[index] - times[index - 1]) / (
                values[index] - values[index - 1])
    raise AssertionError(f"no rising crossing of {level} V")


def test_tau_in_the_cell_equals_a_plain_transient(tmp_path):
    assert NETLIST.is_file(), f"{NETLIST} is missing; run make"
    corner = CORNERS["tt"]
    vdd = corner.vdd

    # run CLK into the drawn netlist and write CLK and P
    deck = "\n".join([
        "* npg_or8_1 P against CLK",
        f".lib cornerMOSlv.lib {corner.models}",
        f'.include "{NETLIST}"',
        f".temp {corner.temp:g}",
        f"vdd vdd 0 {vdd:g}",
        "vss vss 0 0",
        "xdut a0 a1 a2 a3 a4 a5 a6 a7 clk z vdd vss npg_or8_1",
        f"vclk clk 0 pwl(0 0 1n 0 1.1n {vdd:g})",
        *(f"va{index} a{index} 0 0" for index in range(8)),
        "cz z 0 1f",
        ".control",
        "set num_threads=1",
        "tran 0.2p 1.6n",
        "wrdata waves.txt v(clk) v(xdut.p)",
        'echo "@done"',
        "quit",
        ".endc",
        ".end"]) + "\n"
    text, _ = ngspice.run(deck, tmp_path / "plain")
    assert "@done" in text
    rows = [[float(word) for word in line.split()] for line in (tmp_path / "plain" / "waves.txt").read_text().splitlines()
            if line.strip()]
    times = [row[0] for row in rows]
    plain = (crossing(times, [row[3] for row in rows], vdd / 2) - crossing(times, [row[1] for row in rows], vdd / 2)) * 1e12

    # the study's measurement on its own copy without added capacitance, and the recorded figure
    copy = tau_window.stretched(NETLIST, "npg_or8_1", 0, tmp_path / "copy.spice")
    measured = tau_window.cell_tau(corner, copy, tmp_path / "study")
    recorded = next(point.tau_cell for point in tau_window.read_csv(tau_window.CSV)
                    if point.corner == "tt" and point.added == 0)
    print(f"tt: tau in the cell {measured:.2f} ps, recorded {recorded:.2f} ps, plain transient {plain:.2f} ps")
    assert measured == pytest.approx(plain, abs=1.0)
    assert recorded == pytest.approx(plain, abs=1.0)
