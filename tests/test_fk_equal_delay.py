"""Equal delay of fk_or8_1 and npg_or8_1, checked by a second simulation"""

import re
from pathlib import Path

import pytest

from char import spec
from char.corners import CORNERS
from char.ngspice import launch

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "cells/fk_or8_1/sizing.md"


def sizing_figures():
    """(delay of npg_or8_1, delay of the chosen keeper) at tt in ps, as cells/fk_or8_1/sizing.py wrote them."""
    text = SIZING.read_text()
    target = re.findall(r"on its extracted netlist gave ([0-9.]+) ps at tt", text)
    chosen = re.findall(r"^\| [0-9.]+ / [0-9.]+ \(chosen\) \| ([0-9.]+) ps \|", text, re.M)
    assert len(target) == 1 and len(chosen) == 1, "sizing.md names no target or no chosen keeper"
    return float(target[0]), float(chosen[0])


def plain_delay(cell, tmp_path):
    """CLK to Z in ps of one evaluation with A7 alone high, written here without the evaluate benches: A7 rises over
    0.4 ns well before CLK, CLK rises over 100 ps (60 ps from 20% to 80%), Z carries 0.1 pF."""
    netlist = ROOT / f"build/extracted/{cell}.spice"
    assert netlist.is_file(), f"{netlist} is missing; run make first"
    corner = CORNERS["tt"]
    vdd = corner.vdd
    deck = "\n".join([
        f"* {cell} plain evaluation", f".lib cornerMOSlv.lib {corner.models}", f".temp {corner.temp:g}",
        f".include {netlist}", f"vdd vdd 0 {vdd:g}", "vss vss 0 0",
        f"x1 0 0 0 0 0 0 0 a7 clk z vdd vss {cell}",
        f"va7 a7 0 pwl(0 0 0.2n 0 0.867n {vdd:g})", f"vclk clk 0 pwl(0 0 1.5n 0 1.6n {vdd:g})", "cz z 0 100f",
        ".control", "set num_threads=1", "tran 1p 3.5n",
        f"meas tran delay trig v(clk) val={vdd / 2:g} rise=1 targ v(z) val={vdd / 2:g} rise=1",
        'echo "@delay $&delay"', ".endc", ".end"])
    text, code, _ = launch(deck, tmp_path / cell)
    found = re.findall(r"(?m)^@delay (\S+)$", text)
    assert code == 0 and len(found) == 1, text[-600:]
    return float(found[0]) * 1e12


def test_the_drawn_keeper_gives_the_delay_of_npg_or8_1(tmp_path):
    target, chosen = sizing_figures()
    npg, fk = plain_delay("npg_or8_1", tmp_path), plain_delay("fk_or8_1", tmp_path)
    print(f"plain runs: npg_or8_1 {npg:.1f} ps, fk_or8_1 {fk:.1f} ps; sizing.md: {target:.1f} ps and {chosen:.1f} ps")

    # the two cells agree within the tolerance of equal delay
    assert abs(fk - npg) <= 0.03 * npg

    # each agrees with the sweep's figure, tightly enough to catch a swapped edge or a keeper left at another size
    assert fk == pytest.approx(chosen, rel=0.01) and npg == pytest.approx(target, rel=0.01)


def test_the_equal_delay_row_is_three_percent_about_the_target():
    target, _ = sizing_figures()
    row = spec.rows()["fk_equal_delay"]
    print(f"row {row['min']} to {row['max']} ps about {target} ps")
    assert row["corners"] == ["tt"]
    assert 0.97 * target <= row["min"] <= 0.97 * target + 0.1 and 1.03 * target - 0.1 <= row["max"] <= 1.03 * target
