"""npg_or8_1 A-to-Z entry against a transient of the case that its table defines"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from char import cells, liberty

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build/extracted/npg_or8_1.spice"
CELL = cells.NPG_OR8_1
SLEW, LOAD = 0.2, 0.015  # ns, pF: a point inside the grid
CLOCK_SLEW = CELL.data_clock_slew


def entries(pin):
    """(cell_rise of pin to Z at SLEW and LOAD, rise and fall setup of pin at SLEW and the data arcs' CLK slew), in
    ns."""
    library = liberty.read((ROOT / "lib/feedforward_domino_tt.lib").read_text())
    group = library.one("cell", "npg_or8_1")
    arc = next(timing for timing in group.one("pin", "Z").all("timing") if timing.attributes["related_pin"] == pin)
    slews, loads, rows = liberty.table(library, arc.one("cell_rise"))
    delay = rows[slews.index(SLEW)][loads.index(LOAD)]
    check = next(timing for timing in group.one("pin", pin).all("timing") if timing.attributes["timing_type"] == "setup_rising")
    setups = []
    for edge in ("rise", "fall"):
        data, clocks, rows = liberty.table(library, check.one(f"{edge}_constraint"))
        setups.append(rows[data.index(SLEW)][clocks.index(CLOCK_SLEW)])
    return delay, *setups


def transient(folder, pin, setup):
    """Delay from pin at 50% to Z at 50%, with pin alone rising at setup before CLK, in ns; None if Z never rises."""
    clock = 1.0  # ns, CLK at 50%
    pin_ramp, clock_ramp = SLEW / 0.6, CLOCK_SLEW / 0.6
    at = clock - setup
    sources = [f"v{name.lower()} {name.lower()} 0 "
               + (f"pwl(0 0 {at - pin_ramp / 2}n 0 {at + pin_ramp / 2}n 1.2)" if name == pin else "0")
               for name in [f"A{index}" for index in range(8)]]
    deck = "\n".join(["* npg_or8_1 data arc, one transient", ".lib cornerMOSlv.lib mos_tt", f'.include "{NETLIST}"',
                      ".temp 25", ".option method=gear reltol=1e-4", "vdd vdd 0 1.2", "vss vss 0 0", *sources,
                      f"vclk clk 0 pwl(0 0 {clock - clock_ramp / 2}n 0 {clock + clock_ramp / 2}n 1.2)",
                      f"cz z 0 {LOAD}p", "xcell a0 a1 a2 a3 a4 a5 a6 a7 clk z vdd vss npg_or8_1", ".tran 1p 3n",
                      f".meas tran delay trig v({pin.lower()}) val=0.6 rise=1 targ v(z) val=0.6 rise=1", ".end", ""])
    folder.mkdir()
    (folder / "deck.sp").write_text(deck)
    shutil.copy(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit"), folder / ".spiceinit")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                            env=os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"})
    found = re.search(r"(?m)^delay\s*=\s*(\S+)", result.stdout)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    said = result.stdout + result.stderr
    if not found and re.search(r"meas tran delay trig .* failed!", said):
        return None
    assert found, result.stdout[-2000:] + result.stderr[-2000:]
    return float(found[1]) * 1e9


@pytest.mark.parametrize("pin", ["A0", "A7"])
def test_data_arc_matches_its_defined_case(pin, tmp_path):
    assert NETLIST.is_file(), f"{NETLIST.relative_to(ROOT)} is missing; run make first"
    table, setup, fall_setup = entries(pin)
    simulated = transient(tmp_path / pin, pin, setup)
    assert simulated is not None, f"{pin} did not evaluate at its own setup"
    print(f"{pin}: setup {setup * 1000:.1f} ps, table {table * 1000:.1f} ps, transient {simulated * 1000:.1f} ps")
    assert abs(table - simulated) <= max(0.05 * simulated, 0.002)

    # the case timed with the fall setup, or with twice the setup, must fall outside the tolerance, so that a
    # swapped or doubled constraint behind the table is seen
    for name, wrong in (("fall", fall_setup), ("double", 2 * setup)):
        shifted = transient(tmp_path / f"{pin}_{name}", pin, wrong)
        print(f"{pin}: transient with the {name} setup of {wrong * 1000:.1f} ps gives "
              + ("no evaluation" if shifted is None else f"{shifted * 1000:.1f} ps"))
        assert shifted is None or abs(table - shifted) > max(0.05 * shifted, 0.002)
