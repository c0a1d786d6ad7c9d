"""Middle-stage sweep of dlyhf4_1: decks, run records and the committed page"""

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
GOOD = ("rise_delay          =  6.517230e-10 targ=  1.701723e-09 trig=  1.050000e-09\n"
        "fall_delay          =  6.547500e-10 targ=  5.704750e-09 trig=  5.050000e-09\n")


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

@pytest.mark.parametrize("count, length", [(2, 0.30), (3, 0.25)])
def test_a_stacked_stage_has_its_devices_in_series_per_side(count, length):
    text = sizing.deck(sizing.Variant(count, length), sizing.CORNERS["tt"])
    found = devices(text, "X")
    print(f"stack of {count} at {length} um: {len(found)} devices")
    for stage in sizing.MIDDLE:
        into, out = sizing.NODES[stage].upper(), sizing.NODES[stage + 1].upper()
        for model, rail in (("sg13_lv_nmos", "VSS"), ("sg13_lv_pmos", "VDD")):
            side = [device for device in found if device[0] == model and device[4] == into]
            assert len(side) == count, f"stage {stage + 1} has {len(side)} {model}, not {count}"
            assert all(device[2] == pytest.approx(length) and device[6] == rail for device in side)

            # walk from the rail through each device to the stage output
            node, left = rail, list(side)
            for index in range(count):
                step = [device for device in left if node in (device[3], device[5])]
                assert len(step) == 1, f"stage {stage + 1} {model} does not leave {node} through one device"
                left.remove(step[0])
                node = step[0][5] if step[0][3] == node else step[0][3]
                if index < count - 1:
                    touching = [device for device in found if node in device[3:]]
                    assert node not in (rail, out) and len(touching) == 2, f"the inner node {node} is not private"
            assert node == out, f"stage {stage + 1} {model} ends at {node}, not {out}"


def test_the_drawn_deck_has_exactly_the_devices_of_the_schematic():
    schematic = SCHEMATIC.read_text()
    text = sizing.deck(sizing.DRAWN, sizing.CORNERS["tt"])
    drawn, ours = sorted(devices(schematic, "M")), sorted(devices(text, "X"))
    print(f"schematic {len(drawn)} devices, deck {len(ours)} devices")
    assert len(drawn) == 8
    assert ours == drawn

    # the ports keep the order of the schematic
    ports = re.search(r"(?m)^\.subckt dlyhf4_1 (.*)$", schematic)[1].split()
    assert re.search(r"(?m)^\.subckt chain (.*)$", text)[1].split() == ports


# Run records

def test_both_delays_are_read_in_ps():
    assert sizing.read_delays(GOOD) == (pytest.approx(651.723), pytest.approx(654.75))


@pytest.mark.parametrize("text", [
    "Error: measure  rise_delay  trig(TARG) : out of interval\n .meas tran rise_delay trig v(a) val=0.6 rise=1 targ "
    "v(x) val=0.6 rise=1 failed!\n" + GOOD.splitlines()[1] + "\n",
    GOOD.replace("6.517230e-10", "6.51x230e-10"),
    GOOD.replace("6.517230e-10", "nan"),
    GOOD.replace("6.517230e-10", "-6.517230e-10"),
    GOOD.splitlines()[0] + "\n",
    GOOD + GOOD.splitlines()[0] + "\n",
    "Error: no such vector v(x)\n" + GOOD,
    "",
], ids=["failed", "garbled", "not_a_number", "negative", "short", "twice", "error", "empty"])
def test_a_garbled_or_failed_measure_fails(text):
    with pytest.raises(sizing.SizingError):
        sizing.read_delays(text)


def test_a_run_that_exits_with_an_error_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(sizing, "launch", lambda deck, folder: (GOOD, 1, 0.0))
    with pytest.raises(sizing.SizingError):
        sizing.simulate(sizing.DRAWN, sizing.CORNERS["tt"], tmp_path)


# Committed page

def test_the_page_agrees_with_the_dly_bench_at_tt():
    drawn = PAGE.read_text().partition("## Drawn sizes")[2]
    row = re.search(r"(?m)^\| tt \| ([0-9.]+) \| ([0-9.]+) \|", drawn)
    assert row, "sizing.md has no tt row of the drawn sizes"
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
