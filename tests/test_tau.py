"""tau bench against npg_dly_1's own Liberty"""

import re
import subprocess
from pathlib import Path

import pytest

from char import liberty

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/feedforward-domino.toml"
SLEW, LOAD = 0.06, 0.004  # ns, pF: the tau bench's CLK slew and P load, a grid point of the Liberty tables
TOLERANCE = 0.01


def bench(corner):
    """tau_ps and tau_fall_ps that signoff's run of benches/tau.sp prints at one corner."""
    result = subprocess.run(["signoff", "sim", CONFIG, "tau", "--corner", corner], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    print(result.stdout, result.stderr)
    # The exit status also counts the other corners' tau rows, judged here at this corner, so read the line
    line = re.search(rf"(?m)^tau {corner}: (.*)$", result.stdout)
    assert line, f"tau bench did not run at {corner}"
    figures = dict(re.findall(r"(\w+)=(\S+)", line[1].replace(",", "")))
    return float(figures["tau_ps"]), float(figures["tau_fall_ps"])


def entry(corner, kind):
    library = liberty.read((ROOT / f"lib/feedforward_domino_{corner}.lib").read_text())
    timing = library.one("cell", "npg_dly_1").one("pin", "X").one("timing")
    slews, loads, rows = liberty.table(library, timing.one(kind))
    return rows[slews.index(SLEW)][loads.index(LOAD)] * 1000


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_tau_equals_the_liberty_rise_delay(corner):
    tau, tau_fall = bench(corner)
    rise, fall = entry(corner, "cell_rise"), entry(corner, "cell_fall")
    print(f"{corner}: tau {tau:.2f} ps, cell_rise {rise:.2f} ps; fall {tau_fall:.2f} ps, cell_fall {fall:.2f} ps")
    assert tau == pytest.approx(rise, rel=TOLERANCE)
    assert tau_fall == pytest.approx(fall, rel=TOLERANCE)

    # a swapped edge must fall outside the tolerance
    assert abs(tau / fall - 1) > TOLERANCE, f"rise and fall are within {TOLERANCE:.0%} at {corner}"
