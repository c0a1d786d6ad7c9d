"""Hold fix of the routed block at ff"""

import os
import re
import subprocess
import sys
from pathlib import Path

RESULTS = Path("build/block-flow/results/ihp-sg13g2/feedforward_block/base")
LIBRARY = Path("build/lib/ff/feedforward_domino_ff.lib")
KIT_LIBRARY = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib")
WORK = Path("build/block/hold_fix")
INSTANCE = "hold_delay"
CELL = "dlyhf4_1"

# Both reports time the same hold check. The second one reconnects the loads of the delay cell to its input
# net and deletes the cell, so it shows the path as it would be without the fix.
SCRIPT = """read_liberty {kit}
read_liberty {library}
read_verilog {results}/6_final.v
link_design feedforward_block
read_sdc {results}/6_final.sdc
set_propagated_clock [all_clocks]
read_spef {results}/6_final.spef
set loads [get_pins -of_objects [get_nets -of_objects [get_pins {instance}/X]] -filter "direction == input"]
if {{[llength $loads] == 0}} {{ error "{instance}/X drives no input" }}
puts "report with the fix"
report_checks -path_delay min -through [get_pins {instance}/X] -format full -digits 3
set in_net [get_nets -of_objects [get_pins {instance}/A]]
set out_net [get_nets -of_objects [get_pins {instance}/X]]
foreach pin $loads {{
  disconnect_pin $out_net $pin
  connect_pin $in_net $pin
}}
delete_instance {instance}
puts "report without the fix"
report_checks -path_delay min -to $loads -format full -digits 3
puts "end of reports"
"""


class HoldFixError(ValueError):
    pass


def read_path(text, cell=None):
    """(startpoint, endpoint, slack in ns, delay of the cell's instance in ns or None) of one path report."""
    start = re.findall(r"(?m)^Startpoint: (\S+)", text)
    end = re.findall(r"(?m)^Endpoint: (\S+)", text)
    slack = re.findall(r"(?m)^\s+(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$", text)
    if len(start) != 1 or len(end) != 1 or len(slack) != 1:
        raise HoldFixError(f"the report holds {len(start)} startpoints, {len(end)} endpoints and {len(slack)} slacks, "
                           "not one path")
    if "Path Type: min" not in text:
        raise HoldFixError("the report is no hold check")
    value = float(slack[0][0])
    if (value < 0) != (slack[0][1] == "VIOLATED"):
        raise HoldFixError(f"slack {value} ns is reported as {slack[0][1]}")
    delay = None
    if cell:
        found = re.findall(rf"(?m)^\s+(-?\d+\.\d+)\s+-?\d+\.\d+ [\^v] {INSTANCE}/X \({re.escape(cell)}\)\s*$", text)
        if len(found) != 1:
            raise HoldFixError(f"the path does not pass {INSTANCE}/X ({cell}) exactly once")
        delay = float(found[0])
    return start[0], end[0], value, delay


def read_reports(text):
    """The path with the fix and the path without it, from the output of the script."""
    parts = re.split(r"(?m)^report (?:with|without) the fix$", text)
    if len(parts) != 3 or not re.search(r"(?m)^end of reports$", parts[2]):
        raise HoldFixError("the output does not hold both reports and their end")
    fixed = read_path(parts[1], CELL)
    bypassed = read_path(parts[2].split("end of reports")[0])
    if fixed[:2] != bypassed[:2]:
        raise HoldFixError(f"the two reports time different paths: {fixed[:2]} and {bypassed[:2]}")
    return fixed, bypassed


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    results = Path(argv[0]) if argv else RESULTS
    library = Path(argv[1]) if len(argv) > 1 else LIBRARY
    kit = Path(os.environ.get("PDK_ROOT", ""), KIT_LIBRARY)
    try:
        for path in (results / "6_final.v", results / "6_final.sdc", results / "6_final.spef", library, kit):
            if not path.is_file():
                raise HoldFixError(f"{path} is missing")

        # time the check twice in OpenSTA
        WORK.mkdir(parents=True, exist_ok=True)
        script = WORK / "hold_fix.tcl"
        script.write_text(SCRIPT.format(kit=kit.resolve(), library=library.resolve(), results=results.resolve(),
                                        instance=INSTANCE))
        print(f"hold_fix: timing {INSTANCE} at ff with OpenSTA", flush=True)
        result = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=300)
        (WORK / "sta.log").write_text(result.stdout + result.stderr)
        if result.returncode:
            raise HoldFixError(f"sta exited with {result.returncode}; see {WORK / 'sta.log'}")
        fixed, bypassed = read_reports(result.stdout)
    except (HoldFixError, OSError, subprocess.TimeoutExpired) as error:
        print(f"hold_fix: FAILED: {error}", file=sys.stderr)
        return 1

    start, end, slack, delay = fixed
    print(f"hold_fix: {start} to {end} at ff: hold slack {slack:.3f} ns through {INSTANCE} ({CELL}, {delay:.3f} ns), "
          f"{bypassed[2]:.3f} ns without it")
    for problem in judge(slack, bypassed[2]):
        print(f"hold_fix: FAILED: {problem}", file=sys.stderr)
        return 1
    return 0


def judge(slack, bypassed):
    """What is wrong with the fix, given the hold slack with it and without it in ns."""
    problems = []
    if slack < 0:
        problems.append("the path violates hold with the fix")
    if bypassed >= 0:
        problems.append("the path meets hold without the fix, so the block shows no hold fix")
    return problems


if __name__ == "__main__":
    sys.exit(main())
