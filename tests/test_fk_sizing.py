"""Keeper sweep of fk_or8_1: netlist edits, run records and the choice"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("fk_sizing", ROOT / "cells/fk_or8_1/sizing.py")
sizing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sizing)

KEEPER = "X7 g k VDD VDD sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.3u pre_layout=0"
OTHER = "X8 k g VDD VDD sg13_lv_pmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0"


def point(width, length, tt, ss=600.0, ff=250.0, levels=(99.0, 99.0, 99.0)):
    return sizing.Point(width, length, {"tt": tt, "ss": ss, "ff": ff}, dict(zip(("tt", "ss", "ff"), levels)))


# Netlist edits

def test_only_the_keeper_changes_and_its_diffusion_scales():
    text = sizing.with_keeper(f"* cell\n{OTHER}\n{KEEPER}\n", 0.5, 0.13)
    lines = text.splitlines()
    assert lines[1] == OTHER
    words = dict(word.split("=") for word in lines[2].split()[6:])
    assert words["w"] == "0.5u" and words["l"] == "0.13u" and words["pre_layout"] == "0"
    assert float(words["ad"]) == pytest.approx(0.095e-12) and float(words["ps"]) == pytest.approx(0.38e-6)


def test_the_keeper_is_found_with_source_and_drain_either_way_round():
    turned = KEEPER.replace("X7 g k VDD", "X7 VDD k g")
    assert sizing.keeper_line(f"{OTHER}\n{turned}\n")[0] == 1
    assert "w=0.6u" in sizing.with_keeper(turned, 0.6, 0.2)


@pytest.mark.parametrize("text", [f"* cell\n{OTHER}\n", f"* cell\n{KEEPER}\n{KEEPER.replace('X7', 'X9')}\n"],
                         ids=["none", "two"])
def test_a_netlist_without_exactly_one_keeper_fails(text):
    with pytest.raises(sizing.SizingError):
        sizing.with_keeper(text, 0.5, 0.13)


def test_a_garbled_size_fails():
    with pytest.raises(sizing.SizingError):
        sizing.with_keeper(KEEPER.replace("w=1u", "w=1x"), 0.5, 0.13)


# Run records

def run_text(delays, levels):
    lines = [f"delay_ps = {delay}\nz_end_pct = {level}" for delay, level in zip(delays, levels)]
    return "\n".join(lines + ["worst_delay_ps = 0"]) + "\n"


@pytest.mark.parametrize("order", [1, -1], ids=["slowest_last", "slowest_first"])
def test_the_slowest_delay_and_lowest_level_are_read_in_either_order(order):
    delays = [380.0, 381.0, 379.0, 378.0, 377.0, 376.0, 375.0, 390.5, 320.0][::order]
    levels = [99.0] * 8 + [91.5]
    levels = levels[::order]
    assert sizing.read_figures(run_text(delays, levels)) == (390.5, 91.5)


def test_a_keeper_that_wins_gives_no_delay_and_its_level():
    text = ("Error: measure  clk_to_z  trig(TARG) : out of interval\n meas tran clk_to_z trig v(clk) val=5.4e-01 rise=2 "
            "targ v(z) val=5.4e-01 rise=2 failed!\n" + run_text([24541.8] * 9, [99.0] * 8 + [5.9]))
    assert sizing.read_figures(text) == (float("inf"), 5.9)


def test_a_missed_delay_with_every_level_high_fails():
    text = "Error: measure  clk_to_z  trig(TARG) : out of interval\n" + run_text([380.0] * 9, [90.0] * 9)
    with pytest.raises(sizing.SizingError):
        sizing.read_figures(text)


@pytest.mark.parametrize("text", [run_text([380.0] * 8, [99.0] * 8), run_text([380.0] * 9, [99.0] * 9).replace(
    "delay_ps = 380.0", "delay_ps = nan", 1), "Error: no such vector clk_to_z\n" + run_text(
    [380.0] * 9, [99.0] * 9), ""], ids=["short", "not_a_number", "error", "empty"])
def test_a_short_garbled_or_failing_run_fails(text):
    with pytest.raises(sizing.SizingError):
        sizing.read_figures(text)


# Choice

@pytest.mark.parametrize("order", [1, -1], ids=["closest_first", "closest_last"])
def test_the_closest_keeper_is_chosen_in_either_order(order):
    points = [point(0.6, 0.13, 388.0), point(1.0, 0.3, 392.0), point(0.8, 0.13, 370.0)][::order]
    chosen, equal = sizing.choose(points, 386.0)
    assert (chosen.width, chosen.length, equal) == (0.6, 0.13, True)


@pytest.mark.parametrize("order", [1, -1], ids=["faster_first", "faster_last"])
def test_of_two_equally_close_the_faster_at_ss_is_chosen(order):
    points = [point(0.6, 0.13, 390.0, ss=640.0), point(1.0, 0.3, 382.0, ss=610.0)][::order]
    assert sizing.choose(points, 386.0)[0].width == 1.0


def test_a_keeper_that_fails_at_a_corner_is_passed_over():
    points = [point(1.2, 0.13, 386.0, levels=(99.0, 89.9, 99.0)), point(1.0, 0.3, 395.0)]
    assert sizing.choose(points, 386.0)[0].width == 1.0


def test_a_gap_just_past_three_percent_is_not_equal_delay():
    target = 400.0
    assert sizing.choose([point(1.0, 0.3, 412.0)], target)[1] is True
    assert sizing.choose([point(1.0, 0.3, 412.1)], target)[1] is False
    assert sizing.choose([point(1.0, 0.3, 387.9)], target)[1] is False


@pytest.mark.parametrize("points, target", [([], 386.0), ([point(1.0, 0.3, 380.0)], float("nan")),
                                            ([point(1.0, 0.3, 380.0, levels=(80.0, 99.0, 99.0))], 386.0)],
                         ids=["empty", "no_target", "none_evaluates"])
def test_a_sweep_with_nothing_to_choose_fails(points, target):
    with pytest.raises(sizing.SizingError):
        sizing.choose(points, target)


@pytest.mark.parametrize("equal", [True, False])
def test_the_page_marks_the_choice_and_the_failing_keepers(equal):
    points = [point(0.6, 0.13, 388.0), point(1.2, 0.13, float("inf"), levels=(5.9, 5.9, 99.0))]
    page = sizing.text(points, 386.0, points[0], equal, "build/extracted/fk_or8_1.spice")
    assert "| 0.60 / 0.13 (chosen) | 388.0 ps | 600.0 ps | 250.0 ps | +0.5% |" in page
    assert "| 1.20 / 0.13 | fails | fails | 250.0 ps | - |" in page
    assert ("within the 3%" in page) is equal and ("No keeper of the sweep reached equal delay" in page) is not equal
