"""Noise rejection of clocked domino gates"""

import argparse
import concurrent.futures
import json
import math
import os
import re
import sys
import tomllib
from pathlib import Path

from . import ngspice
from .cells import CELLS, CellError, Domino
from .corners import CORNERS
from .ngspice import SimulationError

DURATIONS = (0.3, 0.5)  # ns, noise width at half height
EDGE = 0.05  # ns, each edge of the noise trapezoid
STEP = 0.025  # ns, the longest step of the noise start
LEAD = 0.3  # ns of precharge before the earliest noise edge
HIGH = 1.5  # ns of evaluation, CLK 50% to 50%
CLK_RAMP = 0.1  # ns, full swing of each CLK edge (60 ps 20-80%)
LOW = 0.1  # of VDD, the highest Z that still rejects the noise
FLIPPED = 0.5  # of VDD, the Z of a noise pulse that broke the gate
ABOVE = 1.05  # of the limit, the amplitude of the case that must break the gate
RESOLUTION = 0.001  # V
CANDIDATES = 5  # starts tried in each bisection step
SWEEPS = 60  # ngspice processes that one limit search may take
OPTIONS = "method=gear reltol=1e-4 chgtol=1e-16 seed=1"
RECORD = re.compile(r"^@(\w+)((?: \S+)*)\s*$")


class RejectError(RuntimeError):
    pass


# Noise starts

def starts(duration, evaluation=HIGH, step=STEP):
    """Starts in ns from one duration before CLK to the end of evaluation, in steps of step."""
    count = math.ceil(round((evaluation + duration) / step, 6))
    return [round(-duration + index * step, 6) for index in range(count + 1)]


def check_starts(found, duration, evaluation=HIGH):
    """Refuse a sweep that leaves a gap wider than STEP or does not span one duration before CLK to the end."""
    if not found:
        raise RejectError("the sweep has no noise start")
    ordered = sorted(found)
    if len(set(ordered)) != len(ordered):
        raise RejectError("the sweep names a noise start twice")
    if ordered[0] > -duration + 1e-9:
        raise RejectError(f"the sweep starts at {ordered[0] * 1e3:g} ps, after one duration ({duration * 1e3:g} ps) "
                          "before CLK")
    if ordered[-1] < evaluation - 1e-9:
        raise RejectError(f"the sweep ends at {ordered[-1] * 1e3:g} ps, before the end of evaluation "
                          f"({evaluation * 1e3:g} ps)")
    gaps = [later - earlier for earlier, later in zip(ordered, ordered[1:])]
    if gaps and max(gaps) > STEP + 1e-9:
        widest = max(range(len(gaps)), key=lambda index: gaps[index])
        raise RejectError(f"the sweep steps {gaps[widest] * 1e3:g} ps after {ordered[widest] * 1e3:g} ps, more than "
                          f"{STEP * 1e3:g} ps")
    return ordered


# Decks

def timing(duration):
    """(CLK 50% rising, CLK 50% falling, stop) in ns of a run with noise of this duration."""
    clock = LEAD + duration + EDGE
    return clock, clock + HIGH, clock + HIGH + duration + EDGE


def sweep_deck(preamble, cell, vdd, amplitude, duration, order, stop_on_fail):
    """A deck that runs one transient for each noise start in order and prints Z's highest level in evaluation."""
    if not order or len(set(order)) != len(order):
        raise RejectError("a sweep needs distinct noise starts")
    data = [pin.name.lower() for pin in cell.data]
    clock, fall, stop = timing(duration)
    clk, out = cell.clock.lower(), cell.output.name.lower()
    half = CLK_RAMP / 2
    clk_points = " ".join(f"{at * 1e-9:.9g} {volts:g}" for at, volts in (
        (0, 0), (clock - half, 0), (clock + half, vdd), (fall - half, vdd), (fall + half, 0)))
    edges = [f"{{{clock * 1e-9:.9g}+t50{offset * 1e-9:+.9g}}}" for offset in
             (-EDGE / 2, EDGE / 2, duration - EDGE / 2, duration + EDGE / 2)]
    lines = list(preamble) + [
        f".param t50={order[0] * 1e-9:.9g}",
        f"vin_{clk} {clk} 0 pwl({clk_points})",
        f"vin_{data[0]} {data[0]} 0 pwl(0 0 {edges[0]} 0 {edges[1]} {amplitude:.6g} {edges[2]} {amplitude:.6g} "
        f"{edges[3]} 0)"]

    # tie every other input to the noise, so that all move together
    lines += [f"vtie_{name} {name} {data[0]} 0" for name in data[1:]]
    lines += [f"cload_{out} {out} 0 {cell.loads[0] * 1e-12:.6g}", ".control", "set num_threads=1",
              "compose starts values " + " ".join(f"({start * 1e-9:.9g})" for start in order),
              "let index = 0", "let at = 0", "let z_now = 0", "let in_now = 0",
              "while index lt length(starts)",
              "  let at = starts[index]",
              "  alterparam t50 = $&at",
              "  reset",
              f"  tran 20p {stop * 1e-9:.9g}",
              f"  meas tran z_peak max v({out}) from={clock * 1e-9:.9g} to={fall * 1e-9:.9g}",
              f"  meas tran in_peak max v({data[0]}) from=0 to={stop * 1e-9:.9g}",
              "  let z_now = z_peak", "  let in_now = in_peak", "  destroy all",
              '  echo "@start $&at $&z_now $&in_now"']
    if stop_on_fail:
        lines += [f"  if z_now ge {LOW * vdd:.6g}", '    echo "@stopped"', "    break", "  end"]
    lines += ["  let index = index + 1", "end", 'echo "@done"', "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_sweep(text, order, amplitude, vdd, stop_on_fail):
    """{start ns: highest Z in V} of one sweep run; a run that is garbled, cut short or whose noise never reached
    its amplitude fails."""
    found, done, stopped = {}, False, False
    for line in text.splitlines():
        if ngspice.FATAL.search(line):
            raise RejectError(f"ngspice reported: {line.strip()}")
        if not line.startswith("@"):
            continue
        match = RECORD.match(line)
        words = match[2].split() if match else []
        try:
            if match and match[1] == "start" and len(words) == 3 and not done:
                at, z_peak, in_peak = (float(word) for word in words)
            elif match and match[1] == "stopped" and not words and stop_on_fail:
                stopped = True
                continue
            elif match and match[1] == "done" and not words:
                done = True
                continue
            else:
                raise ValueError
        except ValueError:
            raise RejectError(f"cannot read the line {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in (at, z_peak, in_peak)):
            raise RejectError(f"the line {line.strip()!r} holds a value that is not finite")
        start = min(order, key=lambda wanted: abs(wanted - at * 1e9))
        if abs(start - at * 1e9) > 1e-4 or start in found:
            raise RejectError(f"the run printed a noise start of {at * 1e12:g} ps that it was not asked for")
        if in_peak < amplitude - 0.0005:
            raise RejectError(f"the noise of the start {start * 1e3:g} ps reached {in_peak * 1e3:.1f} mV, short of "
                              f"{amplitude * 1e3:.1f} mV")
        found[start] = z_peak
    if not done:
        raise RejectError("the run did not reach its end")
    expected = order[:len(found)] if stopped else order
    if list(found) != list(expected) or (stopped and found[order[len(found) - 1]] < LOW * vdd):
        raise RejectError(f"the run printed {len(found)} of {len(order)} noise starts")
    return found


# Limit search

def worst(values):
    """The start with the highest Z, the earliest of equal ones."""
    if not values:
        raise RejectError("no noise start to pick from")
    return min(values, key=lambda start: (-values[start], start))


def find_limit(sweep, order, vdd, duration, resolution=RESOLUTION, candidates=CANDIDATES, budget=SWEEPS):
    """The highest amplitude at which Z stays below LOW * VDD at every start, and the worst start.

    sweep(amplitude, starts, stop_on_fail) returns {start: highest Z}. The starts are ranked by their Z in a full
    sweep at half VDD, the bisection tries only the leading candidates, and each amplitude taken as the limit is
    swept again over every start. Where that sweep fails, the starts are ranked again by their Z in it, which is
    closer to the limit than half VDD, and the bisection goes on below it."""
    order = check_starts(order, duration)
    count = 0

    def run(amplitude, tried, stop_on_fail):
        nonlocal count
        count += 1
        if count > budget:
            raise RejectError(f"the limit search took more than {budget} sweeps")
        return sweep(amplitude, tried, stop_on_fail)

    def failing(values):
        return [start for start in values if values[start] >= LOW * vdd]

    def promote(start):
        rank.remove(start)
        rank.insert(0, start)

    # rank every start at half VDD; verified is the highest amplitude swept over every start without a failure,
    # and 0 V stands in for it until it has been swept
    first = 0.5 * vdd
    values = run(first, list(order), False)
    rank = sorted(order, key=lambda start: (-values[start], start))
    if failing(values):
        verified, high = 0.0, first
    else:
        values = run(vdd, rank, True)
        if not failing(values):
            raise RejectError("Z stayed low with noise at VDD at every start, so no limit lies below VDD")
        promote(failing(values)[0])
        verified, high = first, vdd
    low = verified

    # halve the bracket on the candidates, then sweep the found limit over every start
    while True:
        while high - low > resolution:
            middle = (low + high) / 2
            values = run(middle, rank[:candidates], True)
            if failing(values):
                high = middle
                promote(failing(values)[0])
            else:
                low = middle
        if low == verified:
            if low == 0.0:
                values = run(0.0, rank, True)
                if failing(values):
                    raise RejectError("Z rose with no noise on the inputs")
            break
        values = run(low, rank, False)
        if not failing(values):
            break
        rank = sorted(order, key=lambda start: (-values[start], start))
        high, low = low, verified

    # pick the worst start among those that fail just above the limit
    values = run(high, rank[:candidates], False)
    broken = {start: values[start] for start in failing(values)}
    if not broken:
        raise RejectError(f"no candidate start failed again at {high * 1e3:.1f} mV")
    return {"limit": low, "failing": high, "worst_start": worst(broken), "sweeps": count}


# Stated amplitudes

def stated(path, corner, durations=DURATIONS):
    """({duration ns: amplitude V}, margin V) of one corner from a cell's reject.toml."""
    path = Path(path)
    if not path.is_file():
        raise RejectError(f"{path} is missing")
    try:
        text = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise RejectError(f"{path}: {error}") from None
    unknown = set(text) - {"margin_mv", "amplitude_mv"}
    if unknown:
        raise RejectError(f"{path}: unknown keys {', '.join(sorted(unknown))}")
    amplitudes = text.get("amplitude_mv", {})
    if not isinstance(amplitudes, dict) or set(amplitudes) - set(CORNERS):
        raise RejectError(f"{path}: [amplitude_mv] must name corners of char/corners.py only")
    table = amplitudes.get(corner)
    margin = text.get("margin_mv")
    if not isinstance(table, dict) or isinstance(margin, bool) or not isinstance(margin, (int, float)) or margin <= 0:
        raise RejectError(f"{path} has no amplitudes for the {corner} corner or no positive margin_mv")
    found = {}
    for duration in durations:
        value = table.get(f"{round(duration * 1e3)}")
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not 0 < value < 2000:
            raise RejectError(f"{path} has no {round(duration * 1e3)} ps amplitude for the {corner} corner")
        found[duration] = value * 1e-3
    names = {f"{round(duration * 1e3)}" for duration in durations}
    if set(table) != names:
        raise RejectError(f"{path}: the {corner} corner gives the durations {', '.join(sorted(table))}, not "
                          f"{', '.join(sorted(names))} ps")
    return found, margin * 1e-3


# Runs

def preamble(cell, corner, netlist):
    """Title, models, temperature, the cell and its supplies, for the characteriser's runs."""
    return ngspice.header(f"{cell.name} reject {corner.name}", corner, netlist, cell, OPTIONS)


def sweeper(preamble_lines, cell, vdd, duration, folder, command="ngspice", timeout=1800):
    """A sweep(amplitude, starts, stop_on_fail) that runs each sweep in a folder of its own."""
    runs = []

    def sweep(amplitude, tried, stop_on_fail):
        deck = sweep_deck(preamble_lines, cell, vdd, amplitude, duration, tried, stop_on_fail)
        where = Path(folder, f"sweep{len(runs):02d}")
        text, seconds = ngspice.run(deck, where, command, timeout)
        try:
            values = read_sweep(text, list(tried), amplitude, vdd, stop_on_fail)
        except RejectError as error:
            raise RejectError(f"{error} (see {where / 'ngspice.log'})") from None
        runs.append((len(values), seconds))
        return values

    sweep.runs = runs
    return sweep


def measure(cell, corner, netlist, duration, work, command="ngspice"):
    """The limit and the worst start of one cell, corner and duration."""
    folder = Path(work, corner.name, cell.name, f"{round(duration * 1e3)}ps")
    sweep = sweeper(preamble(cell, corner, netlist), cell, corner.vdd, duration, folder, command)
    found = find_limit(sweep, starts(duration), corner.vdd, duration)
    return found | {"transients": sum(count for count, _ in sweep.runs),
                    "seconds": sum(seconds for _, seconds in sweep.runs)}


def record(found):
    """The figures that the datasheet reads, in mV and ps; the limit is rounded down, so that it still passes."""
    return {f"{round(duration * 1e3)}": {"limit_mv": math.floor(values["limit"] * 1e4) / 10,
                                         "worst_start_ps": round(values["worst_start"] * 1e3, 1)}
            for duration, values in sorted(found.items())}


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python -m char.reject")
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--corners", nargs="+", required=True, choices=sorted(CORNERS))
    parser.add_argument("--netlists", required=True, help="folder of NAME.spice from signoff extract")
    parser.add_argument("--work", required=True, help="folder for the run folders")
    parser.add_argument("--out", required=True, help="figures go to OUT/CORNER/NAME.reject.json")
    parser.add_argument("--ngspice", default="ngspice")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    try:
        cells = []
        for name in options.cells:
            if not isinstance(CELLS.get(name), Domino):
                raise CellError(f"{name} is no domino gate of char/cells.py")
            cells.append(CELLS[name].check())
        jobs = [(cell, CORNERS[corner], duration) for corner in options.corners for cell in cells
                for duration in DURATIONS]
        for cell, corner, _ in jobs:
            Path(options.out, corner.name, f"{cell.name}.reject.json").unlink(missing_ok=True)
        print(f"reject: {len(jobs)} limit searches, {options.workers} at a time", flush=True)
        results = {}
        with concurrent.futures.ThreadPoolExecutor(max_workers=options.workers) as pool:
            futures = {pool.submit(measure, cell, corner, Path(options.netlists, f"{cell.name}.spice"), duration,
                                   options.work, options.ngspice): (cell, corner, duration)
                       for cell, corner, duration in jobs}
            for future in concurrent.futures.as_completed(futures):
                cell, corner, duration = futures[future]
                found = future.result()
                results[cell.name, corner.name, duration] = found
                print(f"reject: {corner.name} {cell.name} {duration * 1e3:g} ps: limit {found['limit'] * 1e3:.1f} mV "
                      f"at the start {found['worst_start'] * 1e3:g} ps, {found['sweeps']} sweeps, "
                      f"{found['transients']} transients, {found['seconds']:.1f} s", flush=True)
    except (CellError, SimulationError, RejectError) as error:
        print(f"reject: FAILED: {error}", file=sys.stderr)
        return 1
    for cell in cells:
        for name in options.corners:
            path = Path(options.out, name, f"{cell.name}.reject.json")
            path.parent.mkdir(parents=True, exist_ok=True)
            found = {duration: results[cell.name, name, duration] for duration in DURATIONS}
            path.write_text(json.dumps(record(found), indent=2) + "\n")
            print(f"reject: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
