"""Noise rejection testbench of the domino gates"""

import concurrent.futures
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from char import reject  # noqa: E402
from char.cells import CELLS, CellError, Domino  # noqa: E402
from char.ngspice import SimulationError  # noqa: E402
from char.reject import RejectError  # noqa: E402


def preamble(cell, header, netlist, vdd):
    ports = " ".join(port.lower() for port in cell.ports)
    return [f"* {cell.name} reject", f".include {header}", f".include {netlist}", f".option {reject.OPTIONS}",
            f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0", f"xdut {ports} {cell.name}"]


def judge(sweep, order, vdd, duration, amplitude, margin):
    """Figures of one duration: the measured limit, the stated amplitude swept over every start, and a case 5% above
    the limit that must break the gate."""
    found = reject.find_limit(sweep, order, vdd, duration)
    at_stated = sweep(amplitude, order, False)
    above = sweep(reject.ABOVE * found["limit"], [found["worst_start"]] + [start for start in order
                                                                          if start != found["worst_start"]], True)
    stated_worst, above_worst = reject.worst(at_stated), reject.worst(above)
    label = f"{round(duration * 1e3)}"
    figures = [(f"limit_{label}_mv", found["limit"] * 1e3),
               (f"worst_start_{label}_ps", found["worst_start"] * 1e3),
               (f"margin_{label}_mv", (found["limit"] - amplitude) * 1e3),
               (f"stated_{label}_pct", 100 * at_stated[stated_worst] / vdd),
               (f"above_{label}_pct", 100 * above[above_worst] / vdd)]
    notes = (f"{label} ps: limit {found['limit'] * 1e3:.1f} mV at the start {found['worst_start'] * 1e3:g} ps, "
             f"{found['sweeps']} sweeps; stated {amplitude * 1e3:g} mV (margin {margin * 1e3:g} mV) leaves Z at "
             f"{at_stated[stated_worst] * 1e3:.1f} mV at worst ({stated_worst * 1e3:g} ps); "
             f"{reject.ABOVE * found['limit'] * 1e3:.1f} mV lifts Z to {above[above_worst] * 1e3:.1f} mV")
    return figures, notes


def run(cell, header, netlist, vdd, corner, folder):
    amplitudes, margin = reject.stated(ROOT / "cells" / cell.name / "reject.toml", corner)
    lines = preamble(cell, header, netlist, vdd)

    def one(duration):
        sweep = reject.sweeper(lines, cell, vdd, duration, Path(folder, f"{round(duration * 1e3)}ps"))
        return judge(sweep, reject.starts(duration), vdd, duration, amplitudes[duration], margin)

    with concurrent.futures.ThreadPoolExecutor(max_workers=len(reject.DURATIONS)) as pool:
        return list(pool.map(one, reject.DURATIONS))


def main(argv):
    if len(argv) != 1 or not isinstance(CELLS.get(argv[0]), Domino):
        print("reject: FAILED: give the name of one domino gate of char/cells.py", file=sys.stderr)
        return 1
    try:
        header, netlist, folder = (Path(os.environ[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        corner, vdd = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"reject: FAILED: the sign-off environment lacks {error}", file=sys.stderr)
        return 1
    try:
        cell = CELLS[argv[0]].check()
        print(f"reject: {cell.name} at {corner}, {len(reject.DURATIONS)} durations", file=sys.stderr, flush=True)
        results = run(cell, header, netlist, vdd, corner, folder)
    except (CellError, RejectError, SimulationError) as error:
        print(f"reject: FAILED: {error}", file=sys.stderr)
        return 1
    for figures, notes in results:
        for name, value in figures:
            print(f"{name} = {value:.6g}")
        print(f"reject: {notes}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
