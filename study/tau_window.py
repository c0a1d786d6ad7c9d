"""Noise limit of npg_or8_1 against the window tau"""

import argparse
import concurrent.futures
import csv
import dataclasses
import math
import re
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from char import ngspice, reject, spec  # noqa: E402
from char.cells import CELLS  # noqa: E402
from char.corners import CORNERS  # noqa: E402
from char.ngspice import SimulationError  # noqa: E402
from char.reject import RejectError  # noqa: E402

GATE = "npg_or8_1"
DELAY = "npg_dly_1"
NET = "n3"  # input of the delay element's last stage, which drives P
ADDED = (0, 1, 2, 3, 4, 6, 8, 10)  # fF from NET to VSS, finer where the limits cross the stated amplitudes
DURATIONS = (300, 500)  # ps, the noise pulses of the reject row
WORKERS = 3
CONFIG = ROOT / "signoff" / "feedforward-domino.toml"
STATED = ROOT / "cells" / GATE / "reject.toml"
TAU_BENCH = ROOT / "benches" / "tau.sp"
NETLISTS = ROOT / "build" / "extracted"
WORK = ROOT / "build" / "study" / "tau_window"
CSV = ROOT / "study" / "tau_window.csv"
PAGE = ROOT / "study" / "tau_window.md"
COLUMNS = ["corner", "added_ff", "tau_cell_ps", "tau_row_ps"] + [
    f"{name}_{duration}_{unit}" for duration in DURATIONS for name, unit in (("limit", "mv"), ("worst_start", "ps"))]
KINDS = ("before first", "between", "beyond last")
MEASURE = re.compile(r"(?m)^\s*(\w+)\s*=\s*(\S+)")


class StudyError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Point:
    """One added capacitance at one corner."""

    corner: str
    added: float  # fF
    tau_cell: float  # ps, CLK to P inside npg_or8_1
    tau_row: float  # ps, npg_dly_1 into 4 fF as in the tau row
    limits: dict  # {duration ps: mV}
    worst: dict  # {duration ps: ps}


@dataclasses.dataclass(frozen=True)
class Passing:
    """The largest tau at which the limit still lies at or above a floor.

    kind is "between" (interpolated between two points), "before first" (the first point already fails, and tau is
    that point's) or "beyond last" (no point fails, and tau is the last point's)."""

    kind: str
    tau: float


# Netlist copies

def stretched(source, cell, added, target):
    """A copy of cell's netlist with added fF from NET to VSS inside the subcircuit."""
    source = Path(source)
    if not source.is_file():
        raise StudyError(f"netlist {source} is missing")
    lines = source.read_text().splitlines()
    try:
        begin = next(index for index, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{cell}\s", line))
        end = next(index for index in range(begin, len(lines)) if re.match(r"(?i)\.ends\b", lines[index]))
    except StopIteration:
        raise StudyError(f"{source} has no whole .subckt {cell}") from None
    if not any(NET in line.lower().split()[1:] for line in lines[begin + 1:end]):
        raise StudyError(f"{source}: nothing in {cell} connects to the net {NET}")
    lines.insert(end, f"Ctau_window {NET} VSS {added:g}f")
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(lines) + "\n")
    return target


# tau in the cell

def cell_tau_deck(preamble, cell, vdd, duration=DURATIONS[0] / 1000):
    """The reject bench's CLK, inputs low and its load on Z, measuring CLK to P at half VDD."""
    clock, fall, stop = reject.timing(duration)
    half = reject.CLK_RAMP / 2
    clk, out = cell.clock.lower(), cell.output.name.lower()
    points = " ".join(f"{at * 1e-9:.9g} {volts:g}" for at, volts in (
        (0, 0), (clock - half, 0), (clock + half, vdd), (fall - half, vdd), (fall + half, 0)))
    lines = list(preamble) + [f"vin_{clk} {clk} 0 pwl({points})"]
    lines += [f"vin_{pin.name.lower()} {pin.name.lower()} 0 0" for pin in cell.data]
    lines += [f"cload_{out} {out} 0 {cell.loads[0] * 1e-12:.6g}",
              f".tran 1p {stop * 1e-9:.9g}",
              f".meas tran tau_cell trig v({clk}) val={vdd / 2:g} rise=1 targ v(xdut.p) val={vdd / 2:g} rise=1",
              ".end"]
    return "\n".join(lines) + "\n"


# tau as the tau row measures it

def row_tau_deck(corner, netlist):
    """benches/tau.sp on a netlist of npg_dly_1, with the models, temperature and VDD of one corner."""
    if not TAU_BENCH.is_file():
        raise StudyError(f"{TAU_BENCH} is missing")
    bench = TAU_BENCH.read_text().splitlines()
    lines = [f"* {DELAY} tau {corner.name}", f".lib cornerMOSlv.lib {corner.models}",
             f'.include "{Path(netlist).resolve()}"', f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join(lines + bench[1:]) + "\n"


def measured(text, name):
    """One .meas figure of a batch run; an error line, a failed measure or a missing figure fails."""
    for line in text.splitlines():
        if ngspice.FATAL.search(line):
            raise StudyError(f"ngspice reported: {line.strip()}")
    found = [value for key, value in MEASURE.findall(text) if key.lower() == name]
    if len(found) != 1:
        raise StudyError(f"the run printed {name} {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise StudyError(f"{name} = {found[0]} is no number") from None
    if not math.isfinite(value) or value <= 0:
        raise StudyError(f"{name} = {found[0]}")
    return value


def cell_tau(corner, netlist, folder, command="ngspice"):
    """tau in npg_or8_1 in ps."""
    cell = CELLS[GATE]
    deck = cell_tau_deck(reject.preamble(cell, corner, netlist), cell, corner.vdd)
    text, _ = ngspice.run(deck, folder, command)
    return measured(text, "tau_cell") * 1e12


def row_tau(corner, netlist, folder, command="ngspice"):
    """tau of npg_dly_1 into 4 fF in ps."""
    text, _ = ngspice.run(row_tau_deck(corner, netlist), folder, command)
    return measured(text, "tau_ps")


# Noise limit

def limit(corner, netlist, duration, folder, command="ngspice"):
    """(limit mV, worst start ps) of one duration in ps, by char/reject.py's search."""
    cell = CELLS[GATE]
    seconds = duration / 1000
    sweep = reject.sweeper(reject.preamble(cell, corner, netlist), cell, corner.vdd, seconds, folder, command)
    found = reject.find_limit(sweep, reject.starts(seconds), corner.vdd, seconds)
    figures = reject.record({seconds: found})[f"{duration}"]
    print(f"tau_window: {corner.name} {Path(netlist).stem} {duration} ps: limit {figures['limit_mv']:.1f} mV at "
          f"{figures['worst_start_ps']:g} ps, {found['sweeps']} sweeps", flush=True)
    return figures["limit_mv"], figures["worst_start_ps"]


def measure(corners, added, work, command="ngspice", workers=WORKERS):
    """A Point for every corner and added capacitance, with at most workers ngspice runs at a time."""
    work = Path(work)
    if work.exists():
        shutil.rmtree(work)

    # copy both netlists with each capacitor
    copies = {}
    for value in added:
        label = f"{value:g}fF"
        copies[value] = tuple(stretched(NETLISTS / f"{cell}.spice", cell, value, work / "netlists" / f"{cell}_{label}.spice")
                              for cell in (GATE, DELAY))

    # run tau and the limit searches of every step, and drop the queue once one fails
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        for name in corners:
            corner = CORNERS[name]
            for value in added:
                gate, delay = copies[value]
                folder = work / name / f"{value:g}fF"
                jobs[name, value, "cell"] = pool.submit(cell_tau, corner, gate, folder / "cell_tau", command)
                jobs[name, value, "row"] = pool.submit(row_tau, corner, delay, folder / "row_tau", command)
                for duration in DURATIONS:
                    jobs[name, value, duration] = pool.submit(limit, corner, gate, duration, folder / f"{duration}ps",
                                                              command)
        try:
            results = {key: future.result() for key, future in jobs.items()}
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise

    # gather the figures of each step
    points = []
    for name in corners:
        for value in added:
            points.append(Point(name, value, round(results[name, value, "cell"], 2), round(results[name, value, "row"], 2),
                                {duration: results[name, value, duration][0] for duration in DURATIONS},
                                {duration: results[name, value, duration][1] for duration in DURATIONS}))
            print(f"tau_window: {name} {value:g} fF: tau {points[-1].tau_cell:.2f} ps in the cell, "
                  f"{points[-1].tau_row:.2f} ps as the tau row", flush=True)
    return points


# Recorded figures

def write_csv(points, path):
    with Path(path).open("w", newline="") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(COLUMNS)
        for point in points:
            row = [point.corner, f"{point.added:g}", f"{point.tau_cell:.2f}", f"{point.tau_row:.2f}"]
            for duration in DURATIONS:
                row += [f"{point.limits[duration]:.1f}", f"{point.worst[duration]:g}"]
            writer.writerow(row)


def read_csv(path):
    """Points from the recorded figures; a missing file, a garbled row or a repeated point fails."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path} is missing")
    with path.open(newline="") as stream:
        rows = list(csv.reader(stream))
    if not rows or rows[0] != COLUMNS:
        raise StudyError(f"{path}: the header is not {','.join(COLUMNS)}")
    points, seen = [], set()
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(COLUMNS) or row[0] not in CORNERS:
            raise StudyError(f"{path} line {number}: cannot read {','.join(row)!r}")
        try:
            values = [float(word) for word in row[1:]]
        except ValueError:
            raise StudyError(f"{path} line {number}: cannot read {','.join(row)!r}") from None
        if not all(math.isfinite(value) for value in values) or values[0] < 0 or min(values[1:3]) <= 0:
            raise StudyError(f"{path} line {number}: a value is out of range in {','.join(row)!r}")
        if (row[0], values[0]) in seen:
            raise StudyError(f"{path} line {number}: {row[0]} {values[0]:g} fF is recorded twice")
        seen.add((row[0], values[0]))
        figures = dict(zip(COLUMNS[4:], values[3:]))
        points.append(Point(row[0], values[0], values[1], values[2],
                            {duration: figures[f"limit_{duration}_mv"] for duration in DURATIONS},
                            {duration: figures[f"worst_start_{duration}_ps"] for duration in DURATIONS}))
    return points


# Largest passing tau

def largest_passing(points, floor):
    """Passing from (tau, limit) pairs in any order, going up from the smallest tau to the first limit below floor."""
    ordered = sorted(points)
    if not ordered:
        raise StudyError("no point to interpolate")
    if not all(math.isfinite(value) for pair in ordered for value in pair):
        raise StudyError("a point is not finite")
    if len({tau for tau, _ in ordered}) != len(ordered):
        raise StudyError("two points have the same tau")
    if ordered[0][1] < floor:
        return Passing("before first", ordered[0][0])
    for (tau, level), (later, below) in zip(ordered, ordered[1:]):
        if below < floor:
            return Passing("between", tau + (level - floor) * (later - tau) / (level - below))
    return Passing("beyond last", ordered[-1][0])


def convert(value, pairs):
    """value of the first figure of (x, y) pairs read as the second, linear between points; both must rise."""
    ordered = sorted(pairs)
    if any(later[0] <= earlier[0] or later[1] <= earlier[1] for earlier, later in zip(ordered, ordered[1:])):
        raise StudyError("tau does not rise with the added capacitance in both measurements")
    if not ordered or not ordered[0][0] - 1e-9 <= value <= ordered[-1][0] + 1e-9:
        raise StudyError(f"{value:.2f} ps lies outside the measured points")
    for (x, y), (x_next, y_next) in zip(ordered, ordered[1:]):
        if value <= x_next:
            return y + (value - x) * (y_next - y) / (x_next - x)
    return ordered[-1][1]


# Inputs of the page

def bounds(config=CONFIG):
    """{corner: (lower, upper) ps} of the tau rows in the sign-off configuration."""
    config = Path(config)
    try:
        rows = spec.rows(config)
    except spec.SpecError as error:
        raise StudyError(str(error)) from None
    found = {}
    for name in CORNERS:
        row = rows.get(f"tau_{name}", {})
        if not all(isinstance(row.get(key), (int, float)) for key in ("min", "max")):
            raise StudyError(f"{config} has no tau_{name} row with a min and a max")
        found[name] = (float(row["min"]), float(row["max"]))
    return found


def amplitudes(path=STATED):
    """{corner: {duration ps: stated amplitude mV}} from the reject row's stated amplitudes."""
    try:
        return {name: {duration: round(value * 1e3, 3) for duration, value in zip(
            DURATIONS, reject.stated(path, name, tuple(duration / 1000 for duration in DURATIONS))[0].values())}
                for name in CORNERS}
    except RejectError as error:
        raise StudyError(str(error)) from None


# Page

def check(points, limits):
    """Points by corner, each corner starting at the drawn netlist and reaching past the upper bound of its tau row."""
    by_corner = {}
    for point in points:
        by_corner.setdefault(point.corner, []).append(point)
    for name in CORNERS:
        found = sorted(by_corner.get(name, []), key=lambda point: point.added)
        if len(found) < 2:
            raise StudyError(f"the figures hold {len(found)} points at {name}")
        if found[0].added != 0:
            raise StudyError(f"the figures at {name} have no point without added capacitance")
        if found[-1].tau_row <= limits[name][1]:
            raise StudyError(f"the figures at {name} end at {found[-1].tau_row:.1f} ps, short of the upper bound "
                             f"{limits[name][1]:g} ps")
        by_corner[name] = found
    return by_corner


def describe(passing, in_row):
    if passing.kind == "before first":
        return f"below {passing.tau:.1f} ps (below {in_row:.1f} ps)"
    if passing.kind == "beyond last":
        return f"above {passing.tau:.1f} ps (above {in_row:.1f} ps)"
    return f"{passing.tau:.1f} ps ({in_row:.1f} ps)"


def verdicts(by_corner, limits, stated):
    """{corner: (Passing of each duration, the governing Passing, its tau as the tau row, whether the bound stands)}."""
    found = {}
    for name, points in by_corner.items():
        pairs = [(point.tau_cell, point.tau_row) for point in points]
        each = {duration: largest_passing([(point.tau_cell, point.limits[duration]) for point in points],
                                          stated[name][duration]) for duration in DURATIONS}
        governing = min(each.values(), key=lambda passing: (passing.tau, KINDS.index(passing.kind)))
        in_row = convert(governing.tau, pairs)
        stands = governing.kind == "beyond last" or (governing.kind == "between" and in_row >= limits[name][1])
        found[name] = (each, governing, in_row, stands)
    return found


def page(points, limits, stated):
    by_corner = check(points, limits)
    judged = verdicts(by_corner, limits, stated)
    lines = ["# Noise limit of npg_or8_1 against the window tau", "",
             "This page is generated by study/tau_window.py from the figures in study/tau_window.csv "
             "(`python study/tau_window.py --from-csv` writes it again from them).", "",
             "The window of the NPG stays open from CLK rising to P rising, and noise that is present when it "
             f"opens charges U for that long. This study stretches tau on copies of the extracted netlists by a "
             f"capacitor from {NET}, the input of the last stage of the delay element, to VSS, and measures the "
             "noise limit of npg_or8_1 at each step with the limit search of char/reject.py (all eight inputs on one "
             "trapezoid with 50 ps edges, the start swept in 25 ps steps, Z kept below 10% of VDD, resolved to "
             "1 mV). Each corner runs at its own models, VDD and temperature.", "",
             "Two figures of tau are given. tau in the cell is the delay from the 50% rising crossing of CLK to that "
             "of P inside npg_or8_1, with the reject bench's CLK (60 ps slew) and all inputs low, so P carries Mpc, "
             f"Mn and the extracted wire. The tau row's figure is that of the tau row of npg_dly_1 in the "
             "specification, benches/tau.sp run on the extracted npg_dly_1 with the same capacitor from its own "
             f"{NET} to VSS, 60 ps CLK slew and 4 fF on X. Both are measured at every step, so a tau in the cell "
             "converts to the tau row's figure by linear interpolation between the steps. The worst start is the first 50% "
             "crossing of the noise against the rising 50% crossing of CLK in the run, just above the limit, that "
             "lifted Z highest.", ""]

    # tabulate each corner
    for name, points in by_corner.items():
        corner = CORNERS[name]
        low, high = limits[name]
        lines += [f"## {name}, {corner.vdd:.2f} V, {corner.temp:g} C", "",
                  "| added on n3 | tau in the cell | tau row's figure | " + " | ".join(
                      f"limit, {duration} ps | worst start, {duration} ps" for duration in DURATIONS) + " |",
                  "|" + " --- |" * (3 + 2 * len(DURATIONS))]
        for point in points:
            lines.append(f"| {point.added:g} fF | {point.tau_cell:.1f} ps | {point.tau_row:.1f} ps | " + " | ".join(
                f"{point.limits[duration]:.1f} mV | {point.worst[duration]:g} ps" for duration in DURATIONS) + " |")
        if len(set(stated[name].values())) == 1:
            amplitude = f"{stated[name][DURATIONS[0]]:g} mV at both durations"
        else:
            amplitude = " and ".join(f"{stated[name][duration]:g} mV at {duration} ps" for duration in DURATIONS)
        longer = [point.tau_cell - point.tau_row for point in points]
        lines += ["", f"The tau row allows {low:g} to {high:g} ps at {name}, and the stated amplitude is {amplitude}. "
                  f"tau in the cell is {min(longer):.1f} to {max(longer):.1f} ps longer than the tau row's figure "
                  "at these steps.", ""]

    # judge the bound at each corner
    lines += ["## Largest passing tau", "",
              "The largest passing tau is the tau at which the limit, going up from the drawn netlist, first falls "
              "below the stated amplitude. It is interpolated linearly between the two steps on either side, and "
              "given in the cell and, in parentheses, as the tau row's figure. Where no step falls below, it lies "
              "above the last step. Of the two durations, the one with the smaller largest passing tau governs.", "",
              "| corner | stated amplitude | " + " | ".join(f"largest passing tau, {duration} ps" for duration in DURATIONS)
              + " | upper bound of the tau row | bound |", "| --- |" + " --- |" * (3 + len(DURATIONS))]
    for name, (each, governing, in_row, stands) in judged.items():
        pairs = [(point.tau_cell, point.tau_row) for point in by_corner[name]]
        upper = limits[name][1]
        in_cell = convert(upper, [(row, cell) for cell, row in pairs])
        amplitude = " and ".join(sorted({f"{stated[name][duration]:g} mV" for duration in DURATIONS}))
        lines.append(f"| {name} | {amplitude} | " + " | ".join(
            describe(each[duration], convert(each[duration].tau, pairs)) for duration in DURATIONS)
            + f" | {upper:g} ps ({in_cell:.1f} ps in the cell) | "
            + ("stands" if stands else f"narrow to {math.floor(in_row):d} ps") + " |")
    failing = [name for name, (_, _, _, stands) in judged.items() if not stands]
    lines.append("")
    if failing:
        names = failing[0] if len(failing) == 1 else ", ".join(failing[:-1]) + " and " + failing[-1]
        lines.append("At " + names + " the limit falls below the stated amplitude inside the tau row, "
                     "so the upper bound there must be narrowed to the largest passing tau as the tau row's figure, "
                     "rounded down to a whole picosecond.")
    else:
        lines.append("At every corner the limit stays at or above the stated amplitude up to the upper bound of the "
                     "tau row, so the upper bounds stand as measured.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python study/tau_window.py")
    parser.add_argument("--from-csv", action="store_true", help="write the page again from the recorded figures")
    parser.add_argument("--csv", default=str(CSV))
    parser.add_argument("--out", default=str(PAGE))
    parser.add_argument("--work", default=str(WORK), help="run folder of the ngspice runs")
    parser.add_argument("--ngspice", default="ngspice")
    options = parser.parse_args(argv)
    try:
        limits, stated = bounds(), amplitudes()
        if not options.from_csv:
            print(f"tau_window: {len(CORNERS) * len(ADDED) * len(DURATIONS)} limit searches, {WORKERS} at a time",
                  flush=True)
            points = measure(list(CORNERS), ADDED, options.work, options.ngspice)
            write_csv(points, options.csv)
            print(f"tau_window: wrote {options.csv}")
            text = page(points, limits, stated)
        else:
            text = page(read_csv(options.csv), limits, stated)
    except (StudyError, RejectError, SimulationError) as error:
        print(f"tau_window: FAILED: {error}", file=sys.stderr)
        return 1
    Path(options.out).write_text(text)
    print(f"tau_window: wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
