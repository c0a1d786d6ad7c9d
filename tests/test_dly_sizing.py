"""dlyhf4_1 sizing study"""

import importlib.util
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("dly_sizing", ROOT / "cells/dlyhf4_1/sizing.py")
sizing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sizing)

SCHEMATIC = ROOT / "cells/dlyhf4_1/dlyhf4_1.spice"
PAGE = ROOT / "cells/dlyhf4_1/sizing.md"
CONFIG = "signoff/feedforward-domino.toml"
TOLERANCE = 0.01
VDD, LOAD = 1.2, 4e-15
LEAK = 1e-6  # A, far above the real leakage so that its share of each window is plain to see


def output(rise_charge, fall_charge, leak=-LEAK):
    """ngspice measure lines of one run, charges in C as integrated from i(Vdd)."""
    return (f"rise_delay          =  6.840000e-10 targ=  1.734000e-09 trig=  1.050000e-09\n"
            f"fall_delay          =  6.849000e-10 targ=  5.734900e-09 trig=  5.050000e-09\n"
            f"rise_slew           =  5.070000e-11 targ=  1.760000e-09 trig=  1.709300e-09\n"
            f"fall_slew           =  5.020000e-11 targ=  5.760000e-09 trig=  5.709800e-09\n"
            f"leak                =  {leak:.6e} from=  5.000000e-10 to=  9.002800e-10\n"
            f"rise_charge         =  {rise_charge:.5e} from=  9.00000e-10 to=  4.90000e-09\n"
            f"fall_charge         =  {fall_charge:.5e} from=  4.90000e-09 to=  8.90000e-09\n")


GOOD = output(-3.5e-14, -2.0e-14)


def microns(value):
    match = re.fullmatch(r"([0-9.]+)u", value)
    assert match, f"cannot read the size {value!r}"
    return float(match[1])


def devices(text, prefix):
    """(model, w, l, drain, gate, source, bulk) of every device line that starts with prefix, nodes in upper case."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].startswith(prefix) or len(words) < 6 or not words[5].startswith("sg13_"):
            continue
        sizes = dict(word.split("=") for word in words[6:])
        found.append((words[5], microns(sizes["w"]), microns(sizes["l"]), *(word.upper() for word in words[1:5])))
    return found


# Decks

@pytest.mark.parametrize("counts", [(2, 2), (3, 1), (1, 2)])
def test_a_stacked_stage_has_its_devices_in_series_per_side(counts):
    middle = (sizing.Stage(0.36, 1.00, 0.30, counts[0]), sizing.Stage(0.42, 0.90, 0.25, counts[1]))
    text = sizing.deck(sizing.Variant("stacked", "stacked", middle), sizing.CORNERS["tt"], LOAD)
    found = devices(text, "X")
    print(f"stacks of {counts}: {len(found)} devices")
    for number, stage in enumerate(middle, 2):
        into, out = sizing.NODES[number - 1].upper(), sizing.NODES[number].upper()
        for model, rail, width in (("sg13_lv_nmos", "VSS", stage.n_width), ("sg13_lv_pmos", "VDD", stage.p_width)):
            side = [device for device in found if device[0] == model and device[4] == into]
            assert len(side) == stage.count, f"stage {number} has {len(side)} {model}, not {stage.count}"
            assert all(device[1] == pytest.approx(width) and device[2] == pytest.approx(stage.length)
                       and device[6] == rail for device in side)

            # walk from the rail through each device to the stage output
            node, left = rail, list(side)
            for index in range(stage.count):
                step = [device for device in left if node in (device[3], device[5])]
                assert len(step) == 1, f"stage {number} {model} does not leave {node} through one device"
                left.remove(step[0])
                node = step[0][5] if step[0][3] == node else step[0][3]
                if index < stage.count - 1:
                    touching = [device for device in found if node in device[3:]]
                    assert node not in (rail, out) and len(touching) == 2, f"the inner node {node} is not private"
            assert node == out, f"stage {number} {model} ends at {node}, not {out}"


def test_the_drawn_deck_has_exactly_the_devices_of_the_schematic():
    schematic = SCHEMATIC.read_text()
    text = sizing.deck(sizing.DRAWN, sizing.CORNERS["tt"], LOAD)
    drawn, ours = sorted(devices(schematic, "M")), sorted(devices(text, "X"))
    print(f"schematic {len(drawn)} devices, deck {len(ours)} devices")
    for device in drawn:
        print("  schematic", device)
    assert len(drawn) == 8
    assert ours == drawn

    # check the port order against the schematic
    ports = re.search(r"(?m)^\.subckt dlyhf4_1 (.*)$", schematic)[1].split()
    assert re.search(r"(?m)^\.subckt chain (.*)$", text)[1].split() == ports


def test_the_kit_cell_is_connected_by_its_port_names():
    text = sizing.deck(sizing.KIT_CELL, sizing.CORNERS["tt"], LOAD)
    placed = next(line for line in text.splitlines() if line.startswith("Xdut"))
    print(placed)
    assert placed.split() == ["Xdut", "X", "A", "VDD", "VSS", "sg13g2_dlygate4sd3_1"]


# Run records

@pytest.mark.parametrize("rise_charge, fall_charge, rise_fj, fall_fj", [
    (-3.5e-14, -2.0e-14, 42.0 - 4.8 - 5.76, 24.0 - 4.8),
    (-2.0e-14, -3.5e-14, 24.0 - 4.8 - 5.76, 42.0 - 4.8),
], ids=["rise_larger", "fall_larger"])
def test_the_energy_loses_the_leakage_and_the_load_on_the_rising_edge_only(rise_charge, fall_charge, rise_fj, fall_fj):
    # 1 uA over each 4 ns window at 1.2 V is 4.8 fJ, and 4 fF at 1.2 V holds 5.76 fJ
    assert all(end - begin == pytest.approx(4e-9) for begin, end in sizing.WINDOWS.values())
    found = sizing.read_figures(output(rise_charge, fall_charge), VDD, LOAD)
    print(f"rise {found.rise_energy:.2f} fJ, fall {found.fall_energy:.2f} fJ")
    assert found.rise_energy == pytest.approx(rise_fj)
    assert found.fall_energy == pytest.approx(fall_fj)
    assert (found.rise, found.fall) == (pytest.approx(684.0), pytest.approx(684.9))
    assert (found.rise_slew, found.fall_slew) == (pytest.approx(50.7), pytest.approx(50.2))

    # without a load only the leakage comes off
    unloaded = sizing.read_figures(output(rise_charge, fall_charge), VDD, 0.0)
    assert unloaded.rise_energy == pytest.approx(-rise_charge * 1.2e15 - 4.8)
    assert unloaded.fall_energy == pytest.approx(fall_fj)


@pytest.mark.parametrize("text", [
    "Error: measure  rise_delay  trig(TARG) : out of interval\n .meas tran rise_delay trig v(a) val=0.6 rise=1 targ "
    "v(x) val=0.6 rise=1 failed!\n" + "".join(GOOD.splitlines(keepends=True)[1:]),
    GOOD.replace("6.840000e-10", "6.84x000e-10"),
    GOOD.replace("6.840000e-10", "nan"),
    GOOD.replace("6.840000e-10", "-6.840000e-10"),
    GOOD.replace("-3.50000e-14", "3.50000e-14"),
    GOOD.replace("-3.50000e-14", "-1.00000e-15"),
    "".join(line for line in GOOD.splitlines(keepends=True) if not line.startswith("leak")),
    GOOD + GOOD.splitlines(keepends=True)[0],
    "Error: no such vector v(x)\n" + GOOD,
    "",
], ids=["failed", "garbled", "not_a_number", "negative_delay", "supply_takes_charge", "no_edge", "no_leak", "twice",
        "error", "empty"])
def test_a_garbled_or_failed_measure_fails(text):
    with pytest.raises(sizing.SizingError) as caught:
        sizing.read_figures(text, VDD, LOAD)
    print(caught.value)


def test_a_run_that_exits_with_an_error_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(sizing, "launch", lambda deck, folder: (GOOD, 1, 0.0))
    with pytest.raises(sizing.SizingError):
        sizing.simulate(sizing.DRAWN, sizing.CORNERS["tt"], LOAD, tmp_path)


# Committed page

def test_the_page_agrees_with_the_dly_bench_at_tt():
    corners = PAGE.read_text().partition("## Corners and loads")[2]
    row = re.search(rf"(?m)^\| {re.escape(sizing.DRAWN.label)} \| tt \| 4 \| ([0-9.]+) \| ([0-9.]+) \|", corners)
    assert row, "sizing.md has no tt row of the drawn sizes into 4 fF"
    rise, fall = float(row[1]), float(row[2])

    # run the bench on the schematic
    command = ["signoff", "sim", CONFIG, "dly", "--schematic", "--corner", "tt"]
    print("running", " ".join(command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    print(result.stdout[-2000:], result.stderr[-2000:])
    line = re.search(r"(?m)^dly tt: (.*)$", result.stdout)
    assert line, "the dly bench did not run at tt"
    figures = dict(re.findall(r"(\w+)=(\S+)", line[1].replace(",", "")))

    print(f"page {rise:.1f} and {fall:.1f} ps, bench {figures['rise_ps']} and {figures['fall_ps']} ps")
    assert float(figures["rise_ps"]) == pytest.approx(rise, rel=TOLERANCE)
    assert float(figures["fall_ps"]) == pytest.approx(fall, rel=TOLERANCE)
