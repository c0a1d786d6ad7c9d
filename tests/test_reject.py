"""Noise rejection search, sweep records and stated amplitudes"""

import math
import pytest

from benches import reject as bench
from char import reject
from char.cells import CELLS
from char.reject import RejectError

VDD = 1.2
CELL = CELLS["npg_or8_1"]


# Noise starts

def test_the_sweep_spans_one_duration_before_clk_to_the_end_of_evaluation():
    for duration in reject.DURATIONS:
        found = reject.starts(duration)
        assert found[0] == -duration and found[-1] >= reject.HIGH
        assert max(later - earlier for earlier, later in zip(found, found[1:])) <= reject.STEP + 1e-9
        assert reject.check_starts(found, duration) == found
    print(f"reject: {len(reject.starts(0.3))} and {len(reject.starts(0.5))} starts")


def test_a_step_just_past_25_ps_is_refused():
    spaced = [round(-0.3 + index * 0.025, 6) for index in range(73)]
    reject.check_starts(spaced, 0.3)
    wide = [round(-0.3 + index * 0.02501, 6) for index in range(73)]
    with pytest.raises(RejectError, match="more than 25 ps"):
        reject.check_starts(wide, 0.3)


@pytest.mark.parametrize("found, words", [
    ([], "no noise start"),
    ([round(-0.275 + index * 0.025, 6) for index in range(72)], "after one duration"),
    ([round(-0.3 + index * 0.025, 6) for index in range(72)], "before the end of evaluation"),
    ([-0.3, -0.3, -0.275], "twice"),
])
def test_a_sweep_short_of_its_span_is_refused(found, words):
    with pytest.raises(RejectError, match=words):
        reject.check_starts(found, 0.3)


# Worst start

@pytest.mark.parametrize("values, expected", [
    ({-0.2: 0.9, -0.1: 1.1, 0.0: 0.3}, -0.1),
    ({-0.2: 1.1, -0.1: 0.9, 0.0: 0.3}, -0.2),
    ({-0.2: 0.3, -0.1: 0.9, 0.0: 1.1}, 0.0),
    ({-0.2: 1.1, -0.1: 1.1}, -0.2),
])
def test_the_worst_start_has_the_highest_z(values, expected):
    assert reject.worst(values) == expected


def test_no_start_to_pick_from_fails():
    with pytest.raises(RejectError):
        reject.worst({})


# Sweep records

ORDER = [-0.3, -0.275, -0.25]


def text(*lines):
    return "\n".join(["ngspice banner", *lines])


def test_a_sweep_record_is_read():
    found = reject.read_sweep(text("@start -3e-10 0.0012 0.6", "@start -2.75e-10 0.0015 0.6",
                                   "@start -2.5e-10 0.0009 0.6", "@done"), ORDER, 0.6, VDD, False)
    assert found == {-0.3: 0.0012, -0.275: 0.0015, -0.25: 0.0009}


def test_a_stopped_sweep_ends_at_a_failing_start():
    found = reject.read_sweep(text("@start -3e-10 0.0012 0.6", "@start -2.75e-10 1.19 0.6", "@stopped", "@done"),
                              ORDER, 0.6, VDD, True)
    assert list(found) == [-0.3, -0.275]


@pytest.mark.parametrize("lines, stop_on_fail, words", [
    (("@start -3e-10 0.0012 0.6", "@start -2.75e-10 0.0015 0.6", "@start -2.5e-10 0.0009 0.6"), False, "end"),
    (("@start -3e-10 0.0012 0.6", "@start -2.75e-10 0.0015 0.6", "@done"), False, "2 of 3"),
    (("@start -3e-10 0.0012 0.6", "@start -2.75e-10 0.0015", "@done"), False, "cannot read"),
    (("@start -3e-10 0.0O12 0.6", "@done"), False, "cannot read"),
    (("@start -3e-10 nan 0.6", "@done"), False, "not finite"),
    (("@start -3e-10 0.0012 0.5990", "@done"), False, "short of 600.0 mV"),
    (("@start -1.95e-9 0.0012 0.6", "@done"), False, "not asked for"),
    (("@start -3e-10 0.0012 0.6", "@stopped", "@done"), True, "1 of 3"),
    (("@start -3e-10 0.0012 0.6", "@stopped", "@done"), False, "cannot read"),
    (("Error: no such vector z_peak", "@done"), False, "ngspice reported"),
    ((), False, "end"),
])
def test_a_garbled_short_or_weak_sweep_fails(lines, stop_on_fail, words):
    with pytest.raises(RejectError, match=words):
        reject.read_sweep(text(*lines), ORDER, 0.6, VDD, stop_on_fail)


def test_noise_just_within_half_a_millivolt_of_its_amplitude_is_read():
    found = reject.read_sweep(text("@start -3e-10 0.001 0.5996", "@start -2.75e-10 0.001 0.6",
                                   "@start -2.5e-10 0.001 0.6", "@done"), ORDER, 0.6, VDD, False)
    assert len(found) == 3


def test_the_deck_ties_every_input_to_the_noise_and_keeps_its_starts_apart():
    deck = reject.sweep_deck(["* title", "xdut a0 a1 a2 a3 a4 a5 a6 a7 clk z vdd vss npg_or8_1"], CELL, VDD, 0.6,
                             0.3, [-0.3, 0.0, 0.025], True)
    assert "compose starts values (-3e-10) (0) (2.5e-11)" in deck
    assert all(f"vtie_a{index} a{index} a0 0" in deck for index in range(1, 8))
    control = deck.split(".control")[1]
    assert ">" not in control.replace('echo "', "") and "<" not in control
    assert "if z_now ge 0.12" in control and "break" in control


# Limit search on a made-up gate

def gate(thresholds, calls=None, quiet=0.001):
    """A sweep whose Z flips to VDD where the amplitude exceeds the threshold of the start."""
    def sweep(amplitude, tried, stop_on_fail):
        if calls is not None:
            calls.append((amplitude, list(tried)))
        found = {}
        for start in tried:
            found[start] = VDD if amplitude > thresholds.get(start, 10.0) else quiet * (1 + start)
            if stop_on_fail and found[start] >= reject.LOW * VDD:
                break
        return found
    return sweep


STARTS = reject.starts(0.3)


@pytest.mark.parametrize("worst_start", [-0.175, 0.05, -0.3, 1.5])
def test_the_limit_is_the_lowest_threshold_over_every_start(worst_start):
    thresholds = {start: 0.9 for start in STARTS} | {-0.1: 0.7, worst_start: 0.64}
    found = reject.find_limit(gate(thresholds), STARTS, VDD, 0.3)
    assert found["limit"] <= 0.64 < found["failing"] and found["failing"] - found["limit"] <= reject.RESOLUTION
    assert found["worst_start"] == worst_start


def test_a_start_that_ranks_low_but_fails_first_is_found_by_the_full_sweep():
    # Z at half VDD ranks the late starts highest, yet an early start has the lowest threshold
    thresholds = {start: 0.8 for start in STARTS} | {-0.275: 0.61}
    calls = []
    found = reject.find_limit(gate(thresholds, calls, quiet=0.01), STARTS, VDD, 0.3)
    assert found["worst_start"] == -0.275 and found["limit"] <= 0.61 < found["failing"]
    assert sum(len(tried) == len(STARTS) for _, tried in calls) >= 2


def test_equal_thresholds_give_a_start_that_fails_just_above_the_limit():
    thresholds = {start: 0.7 for start in STARTS}
    found = reject.find_limit(gate(thresholds), STARTS, VDD, 0.3)
    assert found["worst_start"] in STARTS and found["limit"] <= 0.7 < found["failing"]


def test_a_gate_that_rejects_vdd_noise_everywhere_fails():
    with pytest.raises(RejectError, match="no limit lies below VDD"):
        reject.find_limit(gate({}), STARTS, VDD, 0.3)


def test_a_gate_that_rises_with_no_noise_fails():
    with pytest.raises(RejectError, match="no noise"):
        reject.find_limit(gate({start: -1.0 for start in STARTS}), STARTS, VDD, 0.3)


def test_a_search_past_its_count_fails():
    thresholds = {start: 0.9 for start in STARTS} | {0.0: 0.64}
    with pytest.raises(RejectError, match="more than 4 sweeps"):
        reject.find_limit(gate(thresholds), STARTS, VDD, 0.3, budget=4)


def test_a_search_over_a_short_sweep_is_refused():
    with pytest.raises(RejectError, match="more than 25 ps"):
        reject.find_limit(gate({0.0: 0.64}), STARTS[::2], VDD, 0.3)


# Bench figures

def test_the_bench_states_the_margin_and_breaks_the_gate_above_the_limit():
    thresholds = {start: 0.9 for start in STARTS} | {-0.15: 0.64}
    figures, notes = bench.judge(gate(thresholds), STARTS, VDD, 0.3, 0.61, 0.03)
    found = dict(figures)
    assert found["worst_start_300_ps"] == pytest.approx(-150)
    assert 30 - 1 <= found["margin_300_mv"] <= 30
    assert found["stated_300_pct"] < 10 and found["above_300_pct"] == pytest.approx(100)
    assert "limit" in notes


def test_a_stated_amplitude_above_the_limit_shows_in_the_figures():
    thresholds = {start: 0.9 for start in STARTS} | {-0.15: 0.64}
    found = dict(bench.judge(gate(thresholds), STARTS, VDD, 0.3, 0.65, 0.03)[0])
    assert found["margin_300_mv"] < 0 and found["stated_300_pct"] == pytest.approx(100)


# Stated amplitudes

GOOD = """margin_mv = 30

[amplitude_mv]
tt = { 300 = 610, 500 = 560 }
"""


def test_the_stated_amplitudes_are_read(tmp_path):
    path = tmp_path / "reject.toml"
    path.write_text(GOOD)
    assert reject.stated(path, "tt") == ({0.3: 0.61, 0.5: 0.56}, 0.03)


@pytest.mark.parametrize("content, corner, words", [
    (None, "tt", "missing"),
    (GOOD, "ss", "no amplitudes for the ss corner"),
    (GOOD.replace(", 500 = 560", ""), "tt", "no 500 ps amplitude"),
    (GOOD.replace("margin_mv = 30", ""), "tt", "margin"),
    (GOOD.replace("610", "-610"), "tt", "no 300 ps amplitude"),
    (GOOD.replace("610", '"610"'), "tt", "no 300 ps amplitude"),
    (GOOD.replace("{", ""), "tt", "reject.toml"),
    (GOOD.replace("500 = 560", "500 = 560, 700 = 560"), "tt", "durations"),
    (GOOD.replace("610", "2000"), "tt", "no 300 ps amplitude"),
    (GOOD + "nokit = { 300 = 610, 500 = 560 }\n", "tt", "corners of char/corners.py"),
    (GOOD.replace("margin_mv = 30", "margin_mv = true"), "tt", "margin"),
    ("stated_mv = 1\n" + GOOD, "tt", "unknown keys"),
])
def test_a_missing_or_garbled_statement_fails(tmp_path, content, corner, words):
    path = tmp_path / "reject.toml"
    if content is not None:
        path.write_text(content)
    with pytest.raises(RejectError, match=words):
        reject.stated(path, corner)


def graded_gate(thresholds, calls):
    """A sweep whose Z rises steadily as the amplitude nears the threshold of the start, as in a keeper gate, and
    flips to VDD above it."""
    def sweep(amplitude, tried, stop_on_fail):
        calls.append(amplitude)
        found = {}
        for start in tried:
            gap = thresholds[start] - amplitude
            found[start] = VDD if gap < 0 else 0.1 * VDD * math.exp(-gap / 0.01)
            if stop_on_fail and found[start] >= reject.LOW * VDD:
                break
        return found
    return sweep


def test_many_nearly_equal_starts_are_ranked_again_near_the_limit():
    # every start breaks within 30 mV of the others, and the order at half VDD says nothing about it
    order = sorted(STARTS, key=lambda start: (round(start * 1e3) * 37) % 101)
    thresholds = {start: 0.62 - 0.0004 * rank for rank, start in enumerate(order)}
    calls = []
    found = reject.find_limit(graded_gate(thresholds, calls), STARTS, VDD, 0.3)
    worst = min(thresholds, key=thresholds.get)
    print(f"{len(calls)} sweeps, limit {found['limit'] * 1e3:.2f} mV, worst start {found['worst_start']:g} ns")
    assert found["worst_start"] == worst and found["limit"] <= thresholds[worst] < found["failing"]
    assert len(calls) <= 30
