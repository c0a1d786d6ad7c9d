"""Tests of the ngspice output reader"""

import pytest

from char import cells, ngspice
from char.corners import CORNERS
from char.ngspice import SimulationError

TT = CORNERS["tt"]
CELL = cells.NPG_DLY_1


def output(keys, names, value=1.0e-10, extra=()):
    lines = ["Circuit: * test", *extra]
    lines += [f"@value {key} {name} {value:g}" for key in keys for name in names]
    return "\n".join(lines + ["@done", "ngspice-45 done"]) + "\n"


def test_reads_every_value():
    keys = ["p0_0", "p0_1"]
    found = ngspice.read_values(output(keys, ("delay", "final")), keys, ("delay", "final"))
    assert found == {"p0_0": {"delay": 1e-10, "final": 1e-10}, "p0_1": {"delay": 1e-10, "final": 1e-10}}


@pytest.mark.parametrize("line", [
    "Error: measure  delay  trig(TARG) : out of interval",
    " meas tran delay trig v(a) val=0.6 rise=1 targ v(x) val=0.6 rise=1 failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-10, timestep = 1.25e-22: trouble with node \"x\"",
    "Error: unknown subckt: xdut.x0 xdut.n1 a vss vss xdut.nokit_lv_nmos",
    "run simulation(s) aborted",
])
def test_refuses_ngspice_error_text(line):
    keys = ["p0_0"]
    with pytest.raises(SimulationError, match="ngspice reported"):
        ngspice.read_values(output(keys, ("delay",), extra=[line]), keys, ("delay",))


@pytest.mark.parametrize("line", ["@value p0_0 delay", "@value p0_0 delay 1.2e-1O", "@value p0_0 delay 1e-10 ps"])
def test_refuses_a_garbled_line(line):
    text = output([], ()).replace("@done", line + "\n@done")
    with pytest.raises(SimulationError, match="cannot read the line"):
        ngspice.read_values(text, ["p0_0"], ("delay",))


def test_refuses_a_missing_grid_point():
    text = output(["p0_0", "p0_1", "p1_1"], ("delay",))
    with pytest.raises(SimulationError, match="no delay for p1_0"):
        ngspice.read_values(text, ["p0_0", "p0_1", "p1_0", "p1_1"], ("delay",))


def test_refuses_a_missing_measure_of_one_point():
    text = output(["p0_0"], ("delay", "final")).replace("@value p0_0 final 1e-10\n", "")
    with pytest.raises(SimulationError, match="no final for p0_0"):
        ngspice.read_values(text, ["p0_0"], ("delay", "final"))


def test_refuses_a_value_printed_twice():
    text = output(["p0_0", "p0_0"], ("delay",))
    with pytest.raises(SimulationError, match="twice"):
        ngspice.read_values(text, ["p0_0"], ("delay",))


def test_refuses_a_point_that_was_not_asked_for():
    text = output(["p0_0", "p9_9"], ("delay",))
    with pytest.raises(SimulationError, match="not asked for"):
        ngspice.read_values(text, ["p0_0"], ("delay",))


def test_refuses_a_value_that_is_not_finite():
    text = output(["p0_0"], ("delay",)).replace("1e-10", "nan")
    with pytest.raises(SimulationError, match="nan"):
        ngspice.read_values(text, ["p0_0"], ("delay",))


def test_refuses_a_run_that_stopped_early():
    text = output(["p0_0"], ("delay",)).replace("@done\n", "")
    with pytest.raises(SimulationError, match="did not reach its end"):
        ngspice.read_values(text, ["p0_0"], ("delay",))


def grid_values(edge, **changes):
    vdd = TT.vdd
    point = {"delay": 1.0e-10, "lower": 1.0e-10, "upper": 1.3e-10, "charge": -2.0e-14, "current": -1.0e-10,
             "final": vdd if edge == "rise" else 0.0}
    if edge == "fall":
        point["lower"], point["upper"] = point["upper"], point["lower"]
    values = {f"p{i}_{j}": dict(point) for i in range(len(CELL.slews)) for j in range(len(CELL.loads))}
    values["p1_2"].update(changes)
    return values


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_tables_in_liberty_units(edge):
    tables = ngspice.arc_tables(CELL, CELL.arcs[0], edge, TT, grid_values(edge))
    assert tables["cell"][1][2] == pytest.approx(0.1)
    assert tables["transition"][1][2] == pytest.approx(0.03)

    # energy from the supply less its standing current, and less the load's CV2 only where the output rises
    stop = ngspice.stop_time(CELL, CELL.slews[1], CELL.loads[2])
    drawn = TT.vdd * (2.0e-14 - 1.0e-10 * stop)
    load = CELL.loads[2] * 1e-12 * TT.vdd ** 2 if edge == "rise" else 0.0
    assert tables["power"][1][2] == pytest.approx((drawn - load) * 1e12)


@pytest.mark.parametrize("edge, final", [("rise", 0.979), ("fall", 0.021)])
def test_refuses_an_output_just_outside_its_settling_band(edge, final):
    with pytest.raises(SimulationError, match="not settled"):
        ngspice.arc_tables(CELL, CELL.arcs[0], edge, TT, grid_values(edge, final=final * TT.vdd))


@pytest.mark.parametrize("edge, final", [("rise", 0.981), ("fall", 0.019)])
def test_accepts_an_output_just_inside_its_settling_band(edge, final):
    ngspice.arc_tables(CELL, CELL.arcs[0], edge, TT, grid_values(edge, final=final * TT.vdd))


def test_refuses_crossings_out_of_order():
    with pytest.raises(SimulationError, match="out of order"):
        ngspice.arc_tables(CELL, CELL.arcs[0], "rise", TT, grid_values("rise", lower=1.4e-10))


def test_leakage_figures_by_state():
    good = {"s0": {"power": 1.6e-10, "out_x": 0.0}, "s1": {"power": 1.5e-10, "out_x": TT.vdd}}
    assert ngspice.leakage_figures(CELL, TT, good) == {"!A": pytest.approx(160), "A": pytest.approx(150)}


@pytest.mark.parametrize("low, high, fails", [(0.09, 0.91, False), (0.11, 0.91, True), (0.09, 0.89, True)])
def test_leakage_checks_the_output_level(low, high, fails):
    values = {"s0": {"power": 1.6e-10, "out_x": low * TT.vdd}, "s1": {"power": 1.5e-10, "out_x": high * TT.vdd}}
    if fails:
        with pytest.raises(SimulationError, match="not"):
            ngspice.leakage_figures(CELL, TT, values)
    else:
        ngspice.leakage_figures(CELL, TT, values)


def test_capacitance_is_charge_over_swing():
    stop = ngspice.stop_time(CELL, CELL.capacitance_slew, CELL.loads[0])
    values = {"A_rise": {"charge": -2.4e-15, "current": -1.0e-12}, "A_fall": {"charge": 2.2e-15, "current": 1.0e-12}}
    figures = ngspice.capacitance_figures(CELL, TT, values)
    assert figures["A"]["rise"] == pytest.approx((2.4e-15 - 1.0e-12 * stop) / TT.vdd * 1e12)
    assert figures["A"]["fall"] == pytest.approx((2.2e-15 - 1.0e-12 * stop) / TT.vdd * 1e12)
