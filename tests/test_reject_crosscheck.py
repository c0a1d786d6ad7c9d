"""The noise limit of npg_or8_1 at tt and 300 ps against a plain transient"""

import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build/extracted/npg_or8_1.spice"
FIGURES = ROOT / "build/reject/tt/npg_or8_1.reject.json"
VDD = 1.2


def plain_deck(amplitude, start):
    """One evaluation written out literally, apart from the bench's deck builder: CLK 50% at 1.0 ns with 100 ps
    ramps, high for 1.5 ns, and every input on one trapezoid whose first 50% crossing lies start ns from CLK's."""
    rise, fall = 1.0 + start, 1.0 + start + 0.3
    return f"""* npg_or8_1 noise at one start
.lib cornerMOSlv.lib mos_tt
.include {NETLIST}
.temp 25
.option method=gear reltol=1e-4
vdd vdd 0 {VDD}
vss vss 0 0
vclk clk 0 pwl(0 0 0.95n 0 1.05n {VDD} 2.45n {VDD} 2.55n 0)
vn n 0 pwl(0 0 {rise - 0.025:.4f}n 0 {rise + 0.025:.4f}n {amplitude:.6f} {fall - 0.025:.4f}n {amplitude:.6f} {fall + 0.025:.4f}n 0)
xdut n n n n n n n n clk z vdd vss npg_or8_1
cz z 0 1f
.control
set num_threads=1
tran 5p 2.6n
meas tran z_top max v(z) from=1n to=2.5n
meas tran n_top max v(n)
.endc
.end
"""


def run(tmp_path, amplitude, start):
    folder = tmp_path / f"{amplitude:.4f}"
    folder.mkdir()
    shutil.copy(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit"), folder)
    (folder / "deck.sp").write_text(plain_deck(amplitude, start))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                            env=os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"})
    values = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] in ("z_top", "n_top") and words[1] == "=":
            values[words[0]] = float(words[2])
    assert result.returncode == 0 and set(values) == {"z_top", "n_top"}, result.stdout[-2000:]
    assert values["n_top"] == pytest.approx(amplitude, abs=1e-4)
    return values["z_top"]


def test_the_limit_holds_and_five_percent_more_breaks_the_gate(tmp_path):
    assert NETLIST.is_file() and FIGURES.is_file(), "run make first: the extracted netlist and noise figures are missing"
    found = json.loads(FIGURES.read_text())["300"]
    limit, start = found["limit_mv"] * 1e-3, found["worst_start_ps"] * 1e-3
    at_limit, above = run(tmp_path, limit, start), run(tmp_path, 1.05 * limit, start)
    print(f"reject crosscheck: {limit * 1e3:.1f} mV at {start * 1e3:g} ps gives Z {at_limit * 1e3:.1f} mV, "
          f"{1.05 * limit * 1e3:.1f} mV gives {above * 1e3:.1f} mV")
    assert at_limit < 0.1 * VDD < above
