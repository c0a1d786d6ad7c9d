"""Tests of the domino decks and figures, with made-up values"""

import dataclasses
import re

import pytest

from char import cells, domino
from char.cells import CellError
from char.corners import CORNERS
from char.ngspice import START, SimulationError

TT = CORNERS["tt"]
CELL = cells.NPG_OR8_1
NETLIST = "tests/cases/char/npg_or8_1.spice"
SIDES = [pin.name for pin in CELL.data]


def changed(**fields):
    return dataclasses.replace(CELL, **fields)


# Cell description

def test_npg_or8_1_grids_end_at_its_limits():
    CELL.check()
    assert CELL.slews[-1] == CELL.constrained_slews[-1] == CELL.pin("A0").max_transition == 0.4
    assert CELL.clock_slews[-1] == CELL.pin("CLK").max_transition == 0.4 and CELL.pin("CLK").clock
    assert CELL.loads[-1] == CELL.pin("Z").max_capacitance == 0.1
    assert len(CELL.constrained_slews) >= 3 and len(CELL.clock_slews) >= 3
    assert CELL.margin == 0.02 and CELL.resolution <= 0.0005


@pytest.mark.parametrize("fields, words", [
    ({"slews": (0.02, 0.08, 0.2, 0.401)}, "max_transition"),
    ({"loads": (0.001, 0.005, 0.015, 0.04, 0.1001)}, "max_capacitance"),
    ({"constrained_slews": (0.02, 0.08, 0.2, 0.401)}, "constraint index"),
    ({"clock_slews": (0.02, 0.08, 0.401)}, "clock slew index"),
    ({"clock_slews": (0.02, 0.4)}, "at least three"),
    ({"constrained_slews": (0.02, 0.2, 0.08, 0.4)}, "rising"),
    ({"data_clock_slew": 0.1}, "no clock slew"),
    ({"clock_slews": (0.02, 0.1, 0.4)}, "arc slew"),
    ({"margin": 0.0}, "margin"),
    ({"resolution": 0.00051}, "resolution"),
    ({"iterations": 3}, "count of iterations"),
    ({"bracket": 0.0009}, "brackets"),
    ({"judged": 1.5}, "judged"),
    ({"reach": 0.03}, "reach beyond"),
    ({"reach": 1.6}, "inside the evaluation"),
    ({"guesses": (("rise", 0.02), ("fall", 0.07), ("hold", 0.13))}, "low search"),
    ({"held": ((("CLK", 1), ("Z", 1)),)}, "no inputs"),
    ({"held": ()}, "no leakage states"),
])
def test_refuses_a_description_past_a_limit(fields, words):
    with pytest.raises(CellError, match=words):
        changed(**fields).check()


def test_refuses_a_clock_that_is_not_marked_as_one():
    pins = tuple(dataclasses.replace(pin, clock=False) for pin in CELL.pins)
    with pytest.raises(CellError, match="clock : true"):
        changed(pins=pins).check()


def test_leakage_states_name_every_input():
    states = CELL.leakage_states()
    assert [cells.condition(state) for state in states] == [
        "!A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&!CLK", "!A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&CLK",
        "A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&CLK"]


# Clock arcs

def clock_point(delay, transition=2.0e-11, energy_charge=-2.0e-14, edge_delay=None):
    """One grid point of a clock run with the given rise delay (s); the fall delay follows edge_delay or delay."""
    vdd = TT.vdd
    fall = edge_delay if edge_delay is not None else delay
    return {"rise_delay": delay, "rise_lower": 3.0e-10, "rise_upper": 3.0e-10 + transition, "rise_high": 9.0e-10,
            "rise_charge": energy_charge, "rise_current": -1.0e-11, "rise_final": vdd,
            "fall_delay": fall, "fall_lower": 3.0e-9 + transition, "fall_upper": 3.0e-9, "fall_charge": -1.0e-14,
            "fall_current": -1.0e-11, "fall_final": 0.0}


def clock_runs(special=None):
    """{side: values} with every side at 150 ps, but for {(side, key): (rise, fall)} in special."""
    runs = {}
    for side in SIDES + [domino.EVERY]:
        runs[side] = {}
        for i, _ in enumerate(CELL.slews):
            for j, _ in enumerate(CELL.loads):
                rise, fall = (special or {}).get((side, f"p{i}_{j}"), (1.5e-10, 1.5e-10))
                runs[side][f"p{i}_{j}"] = clock_point(rise, edge_delay=fall)
    return runs


@pytest.mark.parametrize("slow, fast", [("A2", "A5"), ("A5", "A2")])
def test_each_point_and_edge_takes_the_slowest_side(slow, fast):
    special = {(slow, "p1_4"): (1.8e-10, 1.5e-10), (fast, "p1_4"): (1.6e-10, 1.7e-10),
               (fast, "p3_0"): (1.7e-10, 1.6e-10)}
    tables, slowest, _ = domino.clock_tables(CELL, TT, clock_runs(special))
    assert tables["rise"]["cell"][1][4] == pytest.approx(0.18)
    assert tables["fall"]["cell"][1][4] == pytest.approx(0.17)
    assert tables["rise"]["cell"][3][0] == pytest.approx(0.17)
    assert tables["rise"]["cell"][0][0] == pytest.approx(0.15)

    # the hold and low phase searches take the slowest side at the heaviest load and the data arcs' clock slew
    assert slowest == slow


@pytest.mark.parametrize("rise", [1.4e-10, 1.9e-10], ids=["faster", "slower"])
def test_every_input_high_counts_for_the_tables_and_never_for_the_searches(rise):
    heavy = f"p1_{len(CELL.loads) - 1}"
    special = {(domino.EVERY, heavy): (rise, 1.75e-10), ("A3", heavy): (1.6e-10, 1.5e-10)}
    tables, slowest, _ = domino.clock_tables(CELL, TT, clock_runs(special))
    assert tables["fall"]["cell"][1][-1] == pytest.approx(0.175)
    assert tables["rise"]["cell"][1][-1] == pytest.approx(max(rise, 1.6e-10) * 1e9)
    assert slowest == "A3"


def test_clock_deck_with_every_input_high_holds_them_all_high():
    deck, _ = domino.clock_deck(CELL, TT, NETLIST, domino.EVERY)
    assert all(f"vin_a{index} a{index} 0 1.2" in deck for index in range(8)) and "CLK with every high" in deck


def test_clock_energy_is_less_the_standing_current_and_the_load():
    tables, _, _ = domino.clock_tables(CELL, TT, clock_runs())
    falls, _ = domino.clock_window(CELL, CELL.slews[2], CELL.loads[3])
    drawn = TT.vdd * (2.0e-14 - 1.0e-11 * (falls - START) * 1e-9)
    assert tables["rise"]["power"][2][3] == pytest.approx((drawn - CELL.loads[3] * 1e-12 * TT.vdd ** 2) * 1e12)
    assert tables["rise"]["transition"][2][3] == pytest.approx(0.02)


def test_high_phase_is_the_slowest_side_to_90_percent_and_no_shorter_than_the_edge():
    runs = clock_runs()
    heavy = len(CELL.loads) - 1
    runs["A6"][f"p0_{heavy}"]["rise_high"] = 9.5e-10
    _, _, high = domino.clock_tables(CELL, TT, runs)
    assert high[0.02] == pytest.approx(0.95 - 0.1 - 0.02 / 1.2)
    assert high[0.08] == pytest.approx(0.9 - 0.1 - 0.08 / 1.2)
    assert high[0.4] == pytest.approx(0.4 / 0.6)


@pytest.mark.parametrize("name, value, words", [
    ("rise_final", 0.979 * TT.vdd, "not settled"),
    ("fall_final", 0.021 * TT.vdd, "not settled"),
    ("rise_upper", 2.9e-10, "out of order"),
])
def test_refuses_a_clock_run_that_did_not_settle(name, value, words):
    runs = clock_runs()
    runs["A3"]["p2_2"][name] = value
    with pytest.raises(SimulationError, match=words):
        domino.clock_values(CELL, TT, "A3", runs["A3"])


def test_refuses_missing_sides():
    runs = clock_runs()
    del runs["A7"]
    with pytest.raises(SimulationError, match="missing for A7"):
        domino.clock_tables(CELL, TT, runs)


def test_clock_deck_sweeps_the_grid_with_one_side_high():
    deck, keys = domino.clock_deck(CELL, TT, NETLIST, "A4")
    assert len(keys) == 20 and deck.count("\ntran ") == 20 and deck.count("\n.include") == 1
    assert "vin_a4 a4 0 1.2" in deck and "vin_a0 a0 0 0" in deck and "set num_threads=1" in deck
    assert "meas tran rise_delay trig v(clk) val=0.6 rise=1 targ v(z) val=0.6 rise=1" in deck
    assert "meas tran fall_delay trig v(clk) val=0.6 fall=1 targ v(z) val=0.6 fall=1" in deck


def test_clock_deck_refuses_a_side_that_does_not_open_the_gate():
    gate = changed(pins=CELL.pins[:-1] + (dataclasses.replace(CELL.pins[-1], function="CLK&A0"),))
    with pytest.raises(SimulationError, match="does not make Z rise"):
        domino.clock_deck(gate, TT, NETLIST, "A3")


# Data arcs

def test_data_deck_starts_the_input_at_its_setup():
    setups = dict(zip(CELL.slews, (0.01, -0.02, 0.05, 0.15)))
    deck, keys = domino.data_deck(CELL, TT, NETLIST, "A2", setups)
    assert len(keys) == 20
    waves = re.findall(r"alter @vin_a2\[pwl\] = \[ (.*) \]\nalter @vin_clk\[pwl\] = \[ (.*) \]", deck)
    for (data, clock), slew in zip(waves[::5], CELL.slews):
        data, clock = ([float(word) * 1e9 for word in wave.split()[0::2]] for wave in (data, clock))
        data_middle, clock_middle = (data[1] + data[2]) / 2, (clock[1] + clock[2]) / 2
        assert clock_middle - data_middle == pytest.approx(setups[slew], abs=1e-6)
        assert clock[2] - clock[1] == pytest.approx(CELL.data_clock_slew / 0.6)
        assert min(data[1], clock[1]) == pytest.approx(START)


def test_data_tables_refuse_an_output_that_did_not_rise():
    point = {"delay": 2.0e-10, "lower": 3.0e-10, "upper": 3.2e-10, "final": TT.vdd}
    values = {f"p{i}_{j}": dict(point) for i in range(4) for j in range(5)}
    assert domino.data_tables(CELL, TT, "A0", values)["transition"][3][4] == pytest.approx(0.02)
    values["p3_4"]["final"] = 0.97 * TT.vdd
    with pytest.raises(SimulationError, match="not settled"):
        domino.data_tables(CELL, TT, "A0", values)


# Searches

def test_constraint_points_follow_their_neighbours():
    visited = domino.order(CELL)
    assert sorted(visited) == [(i, j) for i in range(4) for j in range(3)]
    for (i, j), (k, m) in zip(visited, visited[1:]):
        assert abs(i - k) + abs(j - m) == 1


def test_searches_start_from_the_points_found_before():
    visited = domino.order(CELL)
    assert domino.prediction(CELL, visited[:2]) == "r_p0_0"
    assert domino.prediction(CELL, visited[:3]) == "r_p1_0 + (r_p1_0 - r_p0_0) * 2"
    assert domino.prediction(CELL, visited[:5]) == "r_p3_0"
    assert domino.prediction(CELL, visited[:6]) == "r_p3_1 + r_p2_0 - r_p3_0"


def test_setup_deck_runs_every_point_in_one_process():
    deck, keys = domino.setup_deck(CELL, TT, NETLIST, "A5")
    assert sorted(keys) == sorted(f"p{i}_{j}" for i in range(4) for j in range(3))
    assert deck.count("\n.include") == 1 and deck.count("while s_count lt 24") == 12
    assert deck.count("alter @vin_a5[pwl]") == 12 and "alter @vin_a0[pwl]" not in deck
    assert "let s_ok = (m_low gt 1.08) & (m_open gt 1.08)" in deck and "cload_z z 0 1e-15" in deck
    assert "let s_guess = 2e-11" in deck


LOWS = {0.02: 0.25, 0.08: 0.3, 0.4: 0.7}


def test_fall_setup_deck_moves_every_input_together():
    deck, _ = domino.setup_deck(CELL, TT, NETLIST, lows=LOWS)

    # each of the twelve scans runs its trial at the start, up, down and in the bisection
    for pin in SIDES:
        assert deck.count(f"alter @vin_{pin.lower()}[pwl] = [ 0 1.2 $&s_a0 1.2 $&s_a1 0 ") == 48
    assert deck.count("let s_ok = (m_before gt 1.08) & (m_high lt 0.12)") == 48 and deck.count("* scan p") == 12
    assert "let s_lo = -2.33333333e-10" in deck


@pytest.mark.parametrize("slew, low", [(0.02, 0.25), (0.4, 0.7)])
def test_fall_setup_follows_an_evaluation_and_the_stated_low_phase(slew, low):
    lines = domino.fall_trial(CELL, ["A0", "A1"], 0.2, slew, low, TT.vdd)
    clock = next(line for line in lines if line.startswith("alter @vin_clk[pwl]"))
    words = clock.split("= [")[1].rstrip(" ]").split()
    times, levels = [float(word) * 1e9 for word in words[:10:2]], [float(word) for word in words[1:10:2]]
    edge = slew / 0.6
    rises = START + edge / 2
    falls = rises + CELL.first_evaluation

    # CLK rises and falls, 50% to 50%, then rises again at s_tc
    assert levels == [0, 0, TT.vdd, TT.vdd, 0]
    assert times[2] - edge / 2 == pytest.approx(rises) and times[4] - edge / 2 == pytest.approx(falls)
    assert words[10:] == ["$&s_c0", "0", "$&s_c1", f"{TT.vdd:g}", "$&s_far", f"{TT.vdd:g}"]
    assert lines[0] == f"let s_tc = {domino.seconds(falls + low)}"
    assert f"meas tran m_before find v(z) at={domino.seconds(falls - edge / 2)}" in lines

    # an input asked to fall earlier than the first CLK fall stretches the low phase instead
    data_half = 0.2 / 0.6 / 2
    assert lines[1:4] == [f"if {domino.seconds(falls + data_half)} - s_x gt s_tc",
                          f"  let s_tc = {domino.seconds(falls + data_half)} - s_x", "end"]
    assert lines[4] == f"let s_a0 = s_tc + s_x - {domino.seconds(data_half)}"


def test_fall_setup_deck_refuses_a_missing_low_phase():
    with pytest.raises(SimulationError, match="low phase"):
        domino.setup_deck(CELL, TT, NETLIST)
    with pytest.raises(SimulationError, match="low phase"):
        domino.setup_deck(CELL, TT, NETLIST, lows={0.02: 0.25, 0.08: 0.3})


def test_stated_lows_carry_the_margin_by_clock_slew():
    found = {"p0": 0.2, "p1": 0.25, "p2": 0.68}
    assert domino.stated_lows(CELL, found) == {0.02: 0.222, 0.08: 0.272, 0.4: 0.702}


def test_hold_and_low_phase_pass_above_their_limits():
    hold, _ = domino.hold_deck(CELL, TT, NETLIST, "A1")
    assert "alter @vin_a1[pwl] = [ 0 1.2 $&s_a0 1.2 $&s_a1 0 " in hold and "let s_x = -1 * s_x" in hold
    low, keys = domino.low_deck(CELL, TT, NETLIST)
    assert keys == ["p0", "p1", "p2"] and low.count("let s_x = -1 * s_x") == 6
    assert "if s_x le 6.66666667e-10" in low

    # every input was high in the evaluation before and falls as CLK falls, then A0 alone is held high throughout
    for pin in SIDES:
        falls = [line for line in low.splitlines() if line.strip().startswith(f"alter @vin_{pin.lower()}[pwl] = [ 0 1.2 ")
                 and line.endswith("$&s_far 0 ]")]
        level = 1.2 if pin == "A0" else 0
        assert len(falls) == 3 and low.count(f"alter @vin_{pin.lower()}[pwl] = [ 0 {level:g} $&s_far {level:g} ]") == 3
    assert low.count("let s_ok = s_first & (m_before gt 1.08) & (m_low gt 1.08) & (m_open gt 1.08)") == 3


def search_values(limits, count=7):
    return {key: {"limit": value * 1e-9, "count": count} for key, value in limits.items()}


@pytest.mark.parametrize("count", [0, 25])
def test_refuses_a_search_count_outside_its_limit(count):
    with pytest.raises(SimulationError, match="no count"):
        domino.limits(CELL, TT, search_values({"hold": 0.12}, count), ["hold"], "hold")


def test_setup_is_the_limit_turned_round_plus_the_margin():
    limits = {f"p{i}_{j}": 0.01 * i - 0.003 * j + 0.0002 for i in range(4) for j in range(3)}
    rows = domino.constraint_rows(CELL, domino.limits(CELL, TT, search_values(limits), list(limits), "setup"))

    # 20 ps of margin and 2 ps of allowance, then up to the next whole picosecond
    assert rows[2][1] == pytest.approx(0.005)
    assert rows[3][0] == pytest.approx(-0.008)

    # the data arcs read the row of the data arcs' clock slew
    assert domino.setup_row(CELL, rows) == {slew: pytest.approx(rows[i][1]) for i, slew in enumerate(CELL.slews)}


@pytest.mark.parametrize("value, stated", [(0.0100, 0.032), (0.01000001, 0.033), (0.0099999, 0.032), (-0.0104, 0.012)])
def test_stated_figures_round_up_just_past_a_picosecond(value, stated):
    assert domino.stated(CELL, value) == pytest.approx(stated)


def widths(hold, high=0.7):
    return domino.pulse_widths(CELL, TT, dict.fromkeys(CELL.clock_slews, high),
                               dict(zip(CELL.clock_slews, (0.2, 0.25, 0.667))), hold)


def test_pulse_widths_carry_the_margin():
    found = widths(0.12)
    assert found["high"] == pytest.approx([0.722] * 3)
    assert found["low"] == pytest.approx([0.222, 0.272, 0.689])


@pytest.mark.parametrize("hold, fails", [(0.7219, False), (0.7221, True), (-0.001, True)])
def test_hold_limit_must_lie_inside_the_high_phase(hold, fails):
    if fails:
        with pytest.raises(SimulationError, match="hold limit"):
            widths(hold)
    else:
        widths(hold)


# Leakage and capacitance

def test_leakage_by_state_from_the_supply_and_the_high_inputs():
    vdd = TT.vdd
    values = {}
    for number, state in enumerate(CELL.leakage_states()):
        values[f"s{number}"] = {"supply": -4.0e-10, "out": vdd * cells.evaluate(CELL.output.function, state),
                                **{f"in_{pin.name.lower()}": 1.0e-12 for pin in CELL.inputs}}
    figures = domino.leakage_figures(CELL, TT, values)
    assert figures["!A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&!CLK"] == pytest.approx(4.8e2)
    assert figures["A0&!A1&!A2&!A3&!A4&!A5&!A6&!A7&CLK"] == pytest.approx(4.8e2 - 2 * 1.2)

    # an output away from its function's level by more than a tenth of the supply fails
    values["s2"]["out"] = 0.89 * vdd
    with pytest.raises(SimulationError, match="not 1.2 V"):
        domino.leakage_figures(CELL, TT, values)


def test_leakage_deck_holds_each_state():
    deck, keys = domino.leakage_deck(CELL, TT, NETLIST)
    assert keys == ["s0", "s1", "s2"] and deck.count("\ntran ") == 3
    assert "alter @vin_a0[pwl] = [ 0 1.2 2.0011e-06 1.2 ]" in deck
    assert "alter @vin_clk[pwl] = [ 0 0 1e-10 0 2.33333333e-10 1.2 2.0011e-06 1.2 ]" in deck


def test_capacitance_is_charge_over_swing_by_edge():
    falls, stop = domino.capacitance_window(CELL)
    values = {pin.name: {"rise_charge": -2.4e-15, "rise_current": -1.0e-12, "fall_charge": 2.2e-15,
                         "fall_current": 1.0e-12} for pin in CELL.inputs}
    figures = domino.capacitance_figures(CELL, TT, values)
    assert figures["CLK"]["rise"] == pytest.approx((2.4e-15 - 1.0e-12 * (falls - START) * 1e-9) / TT.vdd * 1e12)
    assert figures["A3"]["fall"] == pytest.approx((2.2e-15 - 1.0e-12 * (stop - falls) * 1e-9) / TT.vdd * 1e12)


# Whole cell

def test_refuses_a_cell_with_the_figures_of_a_job_missing():
    with pytest.raises(SimulationError, match="no figures from .*setup_fall"):
        domino.cell_figures(CELL, TT, {"leakage": {}}, 47.0)


@pytest.mark.parametrize("read, values", [
    (lambda values: domino.clock_values(CELL, TT, "A0", values), {"p0_0": {"rise_delay": 1.0e-10}}),
    (lambda values: domino.data_tables(CELL, TT, "A0", values), {}),
    (lambda values: domino.limits(CELL, TT, values, ["p0_0"], "setup"), {"p0_0": {"limit": 1.0e-11}}),
    (lambda values: domino.leakage_figures(CELL, TT, values), {"s0": {"supply": -4.0e-10, "out": 0.0}}),
    (lambda values: domino.capacitance_figures(CELL, TT, values), {"CLK": None}),
])
def test_refuses_missing_values(read, values):
    with pytest.raises(SimulationError, match="no "):
        read(values)


def test_data_deck_refuses_a_setup_missing_for_a_slew():
    with pytest.raises(SimulationError, match="setup at each of the slews"):
        domino.data_deck(CELL, TT, NETLIST, "A2", dict(zip(CELL.slews[:3], (0.01, -0.02, 0.05))))


def test_pulse_widths_refuse_a_missing_clock_slew():
    with pytest.raises(SimulationError, match="missing for some clock slews"):
        domino.pulse_widths(CELL, TT, dict.fromkeys(CELL.clock_slews[:2], 0.7), dict.fromkeys(CELL.clock_slews, 0.3), 0.1)


# A gate that evaluates later inputs than the contract allows

FK = cells.CELLS["fk_or8_1"]


def test_fk_or8_1_states_the_contract_and_measures_its_data_arcs_late():
    FK.check()
    assert FK.contract_setup == 0.0 and FK.data_late == 1.0 and FK.kept == "G"
    assert [pin.name for pin in FK.inputs] == [pin.name for pin in CELL.inputs] and FK.loads == CELL.loads


@pytest.mark.parametrize("limit, stated", [(0.0221, 0.0), (0.0219, 0.001), (0.020, 0.002), (0.850, 0.0),
                                           (-0.010, 0.032)])
def test_no_setup_is_stated_below_the_contract(limit, stated):
    # a limit is the latest crossing after the clock; 20 ps of margin and 2 ps of allowance are added to its negative
    assert domino.stated_setup(FK, limit) == pytest.approx(stated)
    assert domino.stated_setup(CELL, limit) == pytest.approx(domino.stated(CELL, -limit))


def test_the_contract_floor_holds_in_every_table_entry_either_way_round():
    limits = {"p0_0": 0.85, "p0_1": -0.01, "p0_2": 0.85}
    limits |= {f"p{i}_{j}": (0.01 if (i + j) % 2 else 0.7) for i in range(1, 4) for j in range(3)}
    rows = domino.constraint_rows(FK, limits)
    assert rows[0] == [pytest.approx(0.0), pytest.approx(0.032), pytest.approx(0.0)]
    assert all(value >= 0 for row in rows for value in row)
    assert rows[1][0] == pytest.approx(0.012) and rows[1][1] == pytest.approx(0.0)


def test_a_late_data_arc_rises_after_the_clock_whatever_the_setups():
    deck, keys = domino.data_deck(FK, TT, NETLIST, "A2")
    assert len(keys) == 20 and "A2 rise 1 ns after CLK" in deck
    waves = re.findall(r"alter @vin_a2\[pwl\] = \[ (.*) \]\nalter @vin_clk\[pwl\] = \[ (.*) \]", deck)
    stops = [float(stop) for stop in re.findall(r"(?m)^tran \S+ (\S+)$", deck)]
    for number, (data, clock) in enumerate(waves):
        data, clock = ([float(word) * 1e9 for word in wave.split()[0::2]] for wave in (data, clock))
        data_middle, clock_middle = (data[1] + data[2]) / 2, (clock[1] + clock[2]) / 2
        assert data_middle - clock_middle == pytest.approx(1.0, abs=1e-6)
        assert stops[number] * 1e9 > data[2] + 0.5


@pytest.mark.parametrize("fields, words", [({"contract_setup": 0.2}, "contract setup"),
                                           ({"data_late": 1.5}, "inside the evaluation"),
                                           ({"data_late": -0.1}, "inside the evaluation")])
def test_a_contract_or_late_arc_past_its_limits_is_refused(fields, words):
    with pytest.raises(CellError, match=words):
        dataclasses.replace(FK, **fields).check()


# Descriptions in the cells' folders

def test_every_cell_folder_with_a_description_is_read():
    assert {"npg_dly_1", "npg_or8_1", "fk_or8_1"} <= set(cells.CELLS)


@pytest.mark.parametrize("text, words", [
    ("CELL = None\n", "must define CELL"),
    ("from char.cells import CELLS\nCELL = CELLS['npg_or8_1']\n", "must define CELL"),
    ("CELL = (\n", "cannot read"),
    ("from char.cells import nokit\n", "cannot read"),
], ids=["no_cell", "named_for_another_folder", "garbled", "bad_import"])
def test_a_missing_garbled_or_misnamed_description_fails(tmp_path, text, words):
    folder = tmp_path / "probe_cell"
    folder.mkdir()
    (folder / "cell.py").write_text(text)
    with pytest.raises(CellError, match=words):
        cells.load(tmp_path)


def test_searches_judged_on_the_highest_output_read_it_at_the_clock_edge_too():
    fall, _ = domino.setup_deck(CELL, TT, NETLIST, lows=LOWS)
    low, _ = domino.low_deck(CELL, TT, NETLIST)
    assert fall.count("meas tran m_start find v(z) at=$&s_tc") == 48 and "(m_start lt 0.12)" in fall
    assert low.count("meas tran m_start find v(z) at=$&s_t3") == 3 and "(m_start lt 0.12)" in low
