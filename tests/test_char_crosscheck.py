"""Liberty delay against a plain ngspice transient"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from char import liberty

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/char"
SLEW, LOAD = 0.4, 0.035  # ns, pF; a grid point inside the grid, where rise and fall differ clearly


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    folder = tmp_path_factory.mktemp("crosscheck")
    command = [sys.executable, "-m", "char.characterise", "--cells", "npg_dly_1", "--corners", "tt", "--netlists", str(CASES),
               "--lef", str(CASES), "--work", str(folder / "work"), "--out", str(folder / "lib")]
    print("running", " ".join(command[1:]))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    return liberty.read((folder / "lib/tt/feedforward_domino_tt.lib").read_text())


def transient(folder):
    """Rise delay of X after A at SLEW and LOAD, from a deck of its own with netlist-level measures."""
    ramp = SLEW / 0.6
    deck = f"""* npg_dly_1 rise delay, one transient
.lib cornerMOSlv.lib mos_tt
.include "{CASES / 'npg_dly_1.spice'}"
.temp 25
.option method=gear reltol=1e-5 trtol=0.15
vdd vdd 0 1.2
vss vss 0 0
va a 0 pwl(0 0 0.5n 0 {0.5 + ramp}n 1.2)
cx x 0 {LOAD}p
xcell a x vdd vss npg_dly_1
.tran 0.1p 3n
.meas tran rise_delay trig v(a) val=0.6 rise=1 targ v(x) val=0.6 rise=1
.end
"""
    folder.mkdir(exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    shutil.copy(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit"), folder / ".spiceinit")
    environment = os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True, text=True, timeout=120)
    found = re.search(r"(?m)^rise_delay\s*=\s*(\S+)", result.stdout)
    assert result.returncode == 0 and found, result.stdout + result.stderr
    return float(found[1]) * 1e9


def entry(library, kind):
    timing = library.one("cell", "npg_dly_1").one("pin", "X").one("timing")
    slews, loads, rows = liberty.table(library, timing.one(kind))
    return rows[slews.index(SLEW)][loads.index(LOAD)]


def test_cell_rise_matches_a_plain_transient(library, tmp_path):
    plain = transient(tmp_path / "plain")
    rise, fall = entry(library, "cell_rise"), entry(library, "cell_fall")
    print(f"plain transient {plain:.5f} ns, cell_rise {rise:.5f} ns, cell_fall {fall:.5f} ns")
    assert rise == pytest.approx(plain, rel=0.01)

    # the check must tell the edges apart, or a swapped edge would pass
    apart = abs(fall / plain - 1)
    print(f"cell_fall differs from the rise transient by {100 * apart:.2f}%")
    assert apart > 0.01, "cell_fall is within 1% of the rise transient, so a swapped edge would not be caught"
