"""Tests of the cell descriptions and their grids"""

import dataclasses
import re

import pytest

from char import cells, ngspice
from char.cells import Arc, Cell, CellError, Pin
from char.corners import CORNERS
from char.ngspice import SimulationError

CELL = cells.NPG_DLY_1


def changed(**fields):
    return dataclasses.replace(CELL, **fields)


def test_npg_dly_1_grid_ends_at_its_limits():
    CELL.check()
    assert CELL.slews[-1] == CELL.pin("A").max_transition
    assert CELL.loads[-1] == CELL.pin("X").max_capacitance
    assert (len(CELL.slews), len(CELL.loads)) == (5, 5)


@pytest.mark.parametrize("fields, words", [
    ({"slews": (0.02, 0.06, 0.15, 0.4, 1.001)}, "max_transition"),
    ({"slews": (0.02, 0.06, 0.15, 0.4, 0.999)}, "max_transition"),
    ({"loads": (0.001, 0.004, 0.012, 0.035, 0.1001)}, "max_capacitance"),
    ({"loads": (0.001, 0.004, 0.012, 0.035, 0.0999)}, "max_capacitance"),
    ({"slews": (0.02, 0.15, 0.06, 0.4, 1.0)}, "rising"),
    ({"loads": (0.0, 0.004, 0.012, 0.035, 0.1)}, "positive"),
    ({"capacitance_slew": 1.001}, "capacitance_slew"),
    ({"specify_load": 0.1001}, "specify point"),
    ({"ports": ("X", "A", "VDD")}, "ports"),
])
def test_refuses_a_grid_or_point_past_a_limit(fields, words):
    with pytest.raises(CellError, match=words):
        changed(**fields).check()


def test_refuses_an_arc_with_an_unknown_sense():
    with pytest.raises(CellError, match="timing_sense"):
        changed(arcs=(Arc("A", "X", "non_unate"),)).check()


def test_deck_sweeps_the_whole_grid_in_one_process():
    deck, keys = ngspice.arc_deck(CELL, CELL.arcs[0], "rise", CORNERS["tt"], "tests/cases/char/npg_dly_1.spice")
    assert keys == [f"p{i}_{j}" for i in range(5) for j in range(5)]
    assert deck.count("\ntran ") == 25 and deck.count("\n.include") == 1 and deck.count("\n.lib ") == 1

    # each input edge is a straight ramp whose 20-80% time is the slew
    ramps = re.findall(r"alter @vin_a\[pwl\] = \[ (.*) \]\nalter cload_x = (\S+)", deck)
    assert len(ramps) == 25
    for (points, load), (slew, wanted) in zip(ramps, [(s, c) for s in CELL.slews for c in CELL.loads]):
        times = [float(word) for word in points.split()[0::2]]
        volts = [float(word) for word in points.split()[1::2]]
        assert volts[:4] == [0, 0, 1.2, 1.2]
        assert 0.6 * (times[2] - times[1]) == pytest.approx(slew * 1e-9, rel=1e-4)
        assert float(load) == pytest.approx(wanted * 1e-12)


def test_fall_deck_measures_falling_edges():
    deck, _ = ngspice.arc_deck(CELL, CELL.arcs[0], "fall", CORNERS["ss"], "tests/cases/char/npg_dly_1.spice")
    assert "trig v(a) val=0.54 fall=1 targ v(x) val=0.54 fall=1" in deck
    assert "meas tran lower when v(x)=0.216 fall=1" in deck and "meas tran upper when v(x)=0.864 fall=1" in deck
    assert ".lib cornerMOSlv.lib mos_ss" in deck and ".temp 125" in deck and "vvdd vdd 0 1.08" in deck


def test_refuses_a_side_state_that_blocks_the_arc():
    gate = Cell(name="and2", ports=("A", "B", "X", "VDD", "VSS"),
                pins=(Pin("A", "input", max_transition=1.0), Pin("B", "input", max_transition=1.0),
                      Pin("X", "output", function="A&B", max_capacitance=0.1)),
                arcs=(Arc("A", "X", "positive_unate", when="!B", side=(("B", 0),)),),
                slews=CELL.slews, loads=CELL.loads, capacitance_slew=0.06, specify_slew=0.06, specify_load=0.004,
                settle=1.0, settle_per_pf=60.0).check()
    with pytest.raises(SimulationError, match="does not make X rise"):
        ngspice.arc_deck(gate, gate.arcs[0], "rise", CORNERS["tt"], "and2.spice")
    opened = dataclasses.replace(gate, arcs=(Arc("A", "X", "positive_unate", when="B", side=(("B", 1),)),))
    ngspice.arc_deck(opened, opened.arcs[0], "rise", CORNERS["tt"], "and2.spice")


def test_function_reader():
    assert cells.evaluate("A", {"A": 1}) == 1
    assert cells.evaluate("!(A0 | A1) & CLK", {"A0": 0, "A1": 0, "CLK": 1}) == 1
    assert cells.evaluate("CLK * (A0 + A1)", {"A0": 0, "A1": 1, "CLK": 0}) == 0
    with pytest.raises(CellError, match="nokit"):
        cells.evaluate("A & nokit", {"A": 1})


def test_leakage_states_and_conditions():
    states = CELL.leakage_states()
    assert states == [{"A": 0}, {"A": 1}]
    assert [cells.condition(state) for state in states] == ["!A", "A"]
