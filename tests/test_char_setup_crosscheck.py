"""npg_or8_1 setup in Liberty against plain ngspice transients"""

import dataclasses
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from char import cells, domino, liberty, ngspice
from char.corners import CORNERS

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build/extracted/npg_or8_1.spice"
NETLIST = BUILT if BUILT.is_file() else ROOT / "tests/cases/char/npg_or8_1.spice"
TT = CORNERS["tt"]
SLEW = 0.08  # ns, on both pins: the specify point, a point of the constraint grid
LOW = 0.35  # ns of CLK low before the fall setup's evaluation, no shorter than a stated low width at tt
CELL = dataclasses.replace(cells.NPG_OR8_1, constrained_slews=(SLEW,), clock_slews=(SLEW,),
                           arcs=cells.NPG_OR8_1.arcs[:1])
DATA = [pin.name for pin in CELL.data]


def searched(folder, pin):
    """(limit ns, constraint rows) of one rise setup search of pin, or of the fall setup with no pin."""
    deck, keys = domino.setup_deck(CELL, TT, NETLIST, pin, None if pin else {SLEW: LOW})
    text, seconds = ngspice.run(deck, folder)
    values = ngspice.read_values(text, keys, domino.SEARCH_VALUES)
    print(f"{pin or 'fall'}: limit {values['p0_0']['limit'] * 1e12:.2f} ps after {values['p0_0']['count']:g} "
          f"transients, {seconds:.1f} s")
    limits = domino.limits(CELL, TT, values, keys, "setup", None if pin else domino.scan_count(CELL))
    return limits["p0_0"], domino.constraint_rows(CELL, limits)


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    """A typical Liberty of the reduced cell whose setup tables hold the searched figures."""
    folder = tmp_path_factory.mktemp("setup")
    print(f"searching on {NETLIST.relative_to(ROOT)}")
    (rise_limit, rise), (fall_limit, fall) = searched(folder / "rise", "A0"), searched(folder / "fall", None)
    grid = [[0.1] * len(CELL.loads) for _ in CELL.slews]
    tables = {("CLK_Z", edge): {"cell": grid, "transition": grid, "power": grid} for edge in ("rise", "fall")}
    zeros = [[0.0]]
    constraints = {(pin, "setup_rising"): {"rise": rise, "fall": fall} for pin in DATA}
    constraints |= {(pin, "hold_falling"): {"rise": zeros, "fall": zeros} for pin in DATA}
    figures = liberty.CellFigures(CELL, 47.0, {"!CLK": 480.0}, {pin.name: {"rise": 0.001, "fall": 0.001} for pin in CELL.inputs},
                                  tables, constraints, {"CLK": {"high": [0.7], "low": [0.3]}})
    return liberty.read(liberty.library_text(TT, [figures])), {"rise": rise_limit, "fall": fall_limit}


def setup(library, edge):
    library = library[0]
    timing = next(group for group in library.one("cell", "npg_or8_1").one("pin", "A0").all("timing")
                  if group.attributes["timing_type"] == "setup_rising")
    return liberty.table(library, timing.one(f"{edge}_constraint"))[2][0][0]


def transient(folder, edge, offset):
    """(lowest Z over the last 0.5 ns, highest Z over the evaluation) in V, the inputs' 50% crossing offset ns after
    CLK's, with A0 rising alone or all eight falling; a deck of its own, timed as the search times its trials. The
    eight inputs fall after an evaluation with all of them high and a CLK low phase of LOW, and the highest Z takes
    Z at the CLK edge too."""
    vdd, ramp = TT.vdd, SLEW / 0.6
    clock = ngspice.START + ramp / 2
    before = []
    if edge == "fall":
        falls = clock + CELL.first_evaluation
        before = [clock - ramp / 2, 0, clock + ramp / 2, vdd, falls - ramp / 2, vdd, falls + ramp / 2, 0]
        clock = falls + LOW
    stop = clock + CELL.evaluation
    low, high = (0, vdd) if edge == "rise" else (vdd, 0)
    moving = ["A0"] if edge == "rise" else DATA
    wave = f"pwl(0 {low} {clock + offset - ramp / 2}n {low} {clock + offset + ramp / 2}n {high} {stop + 1}n {high})"
    sources = [f"v{pin.lower()} {pin.lower()} 0 {wave if pin in moving else 0}" for pin in DATA]
    edges = " ".join(f"{value}{'n' if index % 2 == 0 else ''}" for index, value in enumerate(before))
    deck = "\n".join([f"* npg_or8_1 setup {edge}, one transient", ".lib cornerMOSlv.lib mos_tt", f'.include "{NETLIST}"',
                      ".temp 25", ".option method=gear reltol=1e-4 chgtol=1e-16 seed=1", "vdd vdd 0 1.2", "vss vss 0 0",
                      *sources,
                      f"vclk clk 0 pwl(0 0 {edges} {clock - ramp / 2}n 0 {clock + ramp / 2}n {vdd} {stop + 1}n {vdd})",
                      "cz z 0 1f", "xcell a0 a1 a2 a3 a4 a5 a6 a7 clk z vdd vss npg_or8_1",
                      f".tran 20p {stop + 0.001}n",
                      f".meas tran z_low min v(z) from={stop - CELL.judged}n to={stop}n",
                      f".meas tran z_high max v(z) from={clock}n to={stop}n", f".meas tran z_start find v(z) at={clock}n",
                      ".end", ""])
    folder.mkdir()
    (folder / "deck.sp").write_text(deck)
    shutil.copy(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit"), folder / ".spiceinit")
    environment = os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True, text=True, timeout=120)
    found = [re.search(rf"(?m)^{name}\s*=\s*(\S+)", result.stdout) for name in ("z_low", "z_high", "z_start")]
    assert result.returncode == 0 and all(found), result.stdout + result.stderr
    z_low, z_high, z_start = (float(match[1]) for match in found)
    return z_low, max(z_high, z_start)


def test_liberty_states_each_limit_with_margin_and_allowance(library):
    for edge in ("rise", "fall"):
        limit = library[1][edge]
        print(f"{edge}: limit {limit * 1000:.2f} ps, setup {setup(library, edge) * 1000:.1f} ps")
        assert setup(library, edge) == pytest.approx(domino.stated(CELL, -limit))
        assert CELL.margin + CELL.allowance <= setup(library, edge) + limit < CELL.margin + CELL.allowance + 0.001


def test_rise_setup_limit_lies_between_two_plain_transients(library, tmp_path):
    limit = library[1]["rise"]
    early, late = (transient(tmp_path / name, "rise", limit + shift) for name, shift in (("early", -0.001), ("late", 0.001)))
    print(f"rise limit {limit * 1000:.2f} ps; Z at the end {early[0]:.3f} V 1 ps before it and {late[0]:.3f} V 1 ps after")
    assert early[0] > 0.9 * TT.vdd
    assert late[0] < 0.9 * TT.vdd


def test_fall_setup_limit_lies_between_two_plain_transients(library, tmp_path):
    limit = library[1]["fall"]
    early, late = (transient(tmp_path / name, "fall", limit + shift) for name, shift in (("early", -0.001), ("late", 0.001)))
    print(f"fall limit {limit * 1000:.2f} ps; highest Z {early[1]:.3f} V 1 ps before it and {late[1]:.3f} V 1 ps after")
    assert early[1] < 0.1 * TT.vdd
    assert late[1] > 0.1 * TT.vdd


def test_fall_setup_is_told_apart_from_the_rise(library):
    # a swapped pair, or a limit doubled or halved, must move by more than the 1 ps of the transients above
    rise, fall = (library[1][edge] for edge in ("rise", "fall"))
    print(f"rise limit {rise * 1000:.2f} ps, fall limit {fall * 1000:.2f} ps")
    assert abs(fall - rise) > 0.005
    assert min(abs(rise), abs(fall)) > 0.0025
