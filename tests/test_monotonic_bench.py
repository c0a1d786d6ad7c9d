"""Monotonic input check of the evaluate bench"""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff/feedforward-domino.toml"
DECK = ROOT / "benches/evaluate.sp"
WORK = ROOT / "build/tests/monotonic"

# A3 falls 1 ns into its own evaluation instead of in the next low phase
STEADY = "{vdd} 12.3n {vdd} {12.3n+in_ramp} 0 24.3n"
FALLING = "{vdd} 11.3n {vdd} {11.3n+in_ramp} 0 24.3n"


def monotonic_row(deck_text, name):
    """(met or missed, figure in mV) of the monotonic row for one version of the deck, on the schematic at tt."""
    WORK.mkdir(parents=True, exist_ok=True)
    deck = WORK / f"{name}.sp"
    deck.write_text(deck_text)
    config = WORK / f"{name}.toml"
    config.write_text(CONFIG.read_text().replace('deck = "benches/evaluate.sp"',
                                                 f'deck = "{deck.relative_to(ROOT)}"'))
    print(f"running the {name} deck through signoff sim")
    result = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), "evaluate", "--schematic", "--corner", "tt"],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    line = re.search(r"(?m)^row monotonic_evaluate, (met|missed) on the schematic: (\S+) mV", result.stdout)
    assert line, result.stdout[-3000:] + result.stderr[-2000:]
    return line[1], float(line[2])


def test_the_deck_holds_its_inputs_and_the_row_sees_a_fall():
    text = DECK.read_text()
    assert text.count(STEADY) == 1, "the A3 source of the evaluate deck has changed; update this test"
    assert monotonic_row(text, "steady") == ("met", 0.0)
    verdict, fall = monotonic_row(text.replace(STEADY, FALLING), "falling")
    print(f"input falling while CLK is high: {fall} mV")
    assert verdict == "missed"
    assert fall == pytest.approx(1200, rel=0.01)
