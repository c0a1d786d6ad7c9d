"""Pulse at U of npg_or8_1 against a hand calculation from tau"""

import re
import subprocess
from pathlib import Path

import pytest

from char import liberty

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/feedforward-domino.toml"
SLEW, LOAD = 0.06, 0.004  # ns, pF: the tau point of npg_dly_1, a grid point of its Liberty


def bench_widths():
    """(narrowest, widest) pulse at U that the evaluate bench prints at tt on the extracted netlist."""
    result = subprocess.run(["signoff", "sim", CONFIG, "evaluate", "--corner", "tt"], cwd=ROOT, capture_output=True,
                            text=True, timeout=900)
    print(result.stdout[-2000:], result.stderr[-2000:])
    line = re.search(r"(?m)^evaluate tt: (.*)$", result.stdout)
    assert line, "the evaluate bench did not run at tt"
    found = re.search(r"\bu_width_ps=([^,\s]+)", line[1])
    assert found, f"no u_width_ps in {line[1]!r}"
    values = [float(value) for value in found[1].split("..")]
    return min(values), max(values)


def tau_ps():
    library = liberty.read((ROOT / "lib/feedforward_domino_tt.lib").read_text())
    timing = library.one("cell", "npg_dly_1").one("pin", "X").one("timing")
    slews, loads, rows = liberty.table(library, timing.one("cell_rise"))
    return rows[slews.index(SLEW)][loads.index(LOAD)] * 1000


def test_single_input_pulse_matches_the_stage_count():
    # The delay element has four stages, so one stage takes about tau / 4. U starts to rise two stages after
    # CLK (the footer and input pull G down, then Mc and Mpc charge U) and falls one stage after P (Mn).
    tau = tau_ps()
    hand = tau - 2 * tau / 4 + tau / 4
    narrowest, widest = bench_widths()
    print(f"tau {tau:.1f} ps, hand width {hand:.1f} ps, bench widths {narrowest:.1f} to {widest:.1f} ps")

    # The single-input cases give the narrowest pulse. Within 35%, so that half or twice the width fails
    assert narrowest == pytest.approx(hand, rel=0.35)
    assert not 0.65 * hand < 2 * narrowest < 1.35 * hand and not 0.65 * hand < narrowest / 2 < 1.35 * hand
