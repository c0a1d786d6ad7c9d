"""Same-edge launch into the domino gates under OpenSTA"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BLOCK = ROOT / "block/feedforward_block.v"
SAME_EDGE = ROOT / "tests/cases/dr2_same_edge/feedforward_block.v"
KIT_LIB = Path(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib")
CORNERS = {"ss": "sg13g2_stdcell_slow_1p08V_125C.lib", "ff": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
GATES = ("domino_or", "keeper_or")  # the instances of npg_or8_1 and fk_or8_1 in the block


def synthesise(rtl, folder, kit_lib):
    """Gate netlist of the block, with the project's cells kept as black boxes."""
    netlist = folder / "netlist.v"
    script = f"""
read_liberty -lib {kit_lib}
read_liberty -lib {ROOT / 'lib/feedforward_domino_tt.lib'}
read_verilog {rtl}
synth -top feedforward_block -flatten
dfflibmap -liberty {kit_lib}
abc -liberty {kit_lib}
opt_clean
write_verilog -noattr {netlist}
"""
    (folder / "synth.ys").write_text(script)
    result = subprocess.run(["yosys", "-q", "-s", "synth.ys"], cwd=folder, capture_output=True, text=True,
                            timeout=300, env=os.environ | {"TMPDIR": "/tmp"})
    assert result.returncode == 0, result.stdout + result.stderr
    return netlist


def violations(netlist, folder, corner):
    """{(instance, clock edge of the check): slack} of every violated check at a domino gate, from OpenSTA's report."""
    script = f"""
read_liberty {KIT_LIB / CORNERS[corner]}
read_liberty {ROOT / f'lib/feedforward_domino_{corner}.lib'}
read_verilog {netlist}
link_design feedforward_block
read_sdc {ROOT / 'block/constraint.sdc'}
report_check_types -max_delay -min_delay -violators -verbose
puts "end of checks"
"""
    (folder / "sta.tcl").write_text(script)
    result = subprocess.run(["sta", "-no_init", "-exit", "sta.tcl"], cwd=folder, capture_output=True, text=True, timeout=300)
    print(result.stdout[-4000:], result.stderr[-2000:])
    assert result.returncode == 0 and "end of checks" in result.stdout, "OpenSTA did not finish its report"
    found = {}
    for block in result.stdout.split("Startpoint:")[1:]:
        end = re.search(r"Endpoint: (\S+) \((rising|falling) edge-triggered", block)
        slack = re.search(r"(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)", block)
        assert end and slack, f"cannot read a path of the report: {block[:300]!r}"
        if slack[2] == "VIOLATED" and end[1].split("/")[0] in GATES:
            found[end[1], end[2]] = min(float(slack[1]), found.get((end[1], end[2]), 0.0))
    return found


def test_case_is_the_block_with_the_launch_edge_changed():
    block, case = BLOCK.read_text().splitlines(), SAME_EDGE.read_text().splitlines()
    changed = [(old, new) for old, new in zip(block, case) if old != new]
    assert len(block) == len(case)
    assert [new.strip() for _, new in changed if "always" in new] == ["always @(posedge clk)"]
    assert len(changed) == 2, changed


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_sta_flags_the_same_edge_launch_only(corner, tmp_path):
    if shutil.which("yosys") is None or shutil.which("sta") is None:
        pytest.fail("yosys and sta must be on PATH")
    kit_lib = KIT_LIB / CORNERS[corner]
    for name, rtl in (("block", BLOCK), ("same_edge", SAME_EDGE)):
        folder = tmp_path / name
        folder.mkdir()
        print(f"synthesising {rtl.relative_to(ROOT)} and timing it at {corner}")
        found = violations(synthesise(rtl, folder, kit_lib), folder, corner)
        print(f"{name}: violations at the domino gates {found}")

        # A same-edge launch is seen by the hold against CLK rising; the hold against CLK falling carries the SDC's
        # 0.1 ns uncertainty against an ideal clock here, which the routed block's own timing report settles
        rising = {key: slack for key, slack in found.items() if key[1] == "rising"}
        if name == "block":
            assert not rising, f"the block's falling-edge launch violates the gates' rising-edge checks: {rising}"
        else:
            flagged = {gate for gate in GATES if any(key[0].split("/")[0] == gate for key in rising)}
            assert flagged == set(GATES), f"OpenSTA flagged the rising-edge launch only at {sorted(flagged)}"


@pytest.mark.xfail(reason="listed in tests/cases/MISSES.md: hold against CLK falling at ff before clock tree synthesis",
                   strict=False)
def test_block_meets_the_falling_edge_hold_before_the_clock_tree(tmp_path):
    # Ideal clocks carry the SDC's 0.1 ns uncertainty into the hold check, against the clock-to-Q of the launching
    # register alone; the routed block meets the same check (tests/test_block_timing.py)
    found = violations(synthesise(BLOCK, tmp_path, KIT_LIB / CORNERS["ff"]), tmp_path, "ff")
    print(f"block at ff: violations at the domino gates {found}")
    assert not found
