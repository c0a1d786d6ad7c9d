"""Waveform figure of a domino gate"""

import argparse
import math
import re
import sys
from pathlib import Path

from . import prose
from .cells import CELLS, CellError, Domino
from .corners import CORNERS
from .ngspice import SimulationError, header, launch

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build/waveform"
GENERATOR = "char/domino_sheet.py"

# Clock and input timing, in ns
CLK_RISES = (1.0, 4.0)  # 50% crossings, one for each evaluation
HIGH = 1.5  # CLK high phase, 50% to 50%
CLK_RAMP = 0.06 / 0.6  # 60 ps from 20% to 80%
INPUT_RAMP = 0.4 / 0.6  # the 0.4 ns max_transition of A
A0_RISE = 0.1  # start of A0's ramp up, well before the first CLK edge
A0_FALL = CLK_RISES[0] + HIGH + 0.1  # start of A0's ramp down, after the first CLK fall
NOISE_RAMP = 0.05  # each edge of the noise pulse, 0 to 100%
NOISE_EARLIEST = A0_FALL + INPUT_RAMP + 0.03  # A0 must be back at VSS before the noise begins
STOP = 6.5  # end of the run
LOAD = 5e-15  # F on Z

FATAL = re.compile(r"(?i)\berror\b|no such vector|not available|non-increasing|singular matrix|timestep too small")

# Drawing, in px. In the tt run with 0.6 V of noise, coupling from the inputs and CLK took G, P and U up to 0.2 V
# past the rails in the noise cycle, so each strip leaves room for a quarter of VDD above and below.
WIDTH = 640
LEFT, RIGHT, TOP = 44, 14, 4
STRIP = 44  # 0 to VDD
RANGE_SLACK = 0.25  # fraction of VDD that a trace may pass beyond 0 or VDD
MARGIN = math.ceil(RANGE_SLACK * STRIP)
PITCH = STRIP + 2 * MARGIN + 2
AXIS = 36
TOLERANCE = 0.25  # px that a reduced trace may stray from the simulated one
LIMIT = 40_000  # bytes


class WaveformError(RuntimeError):
    pass


# Deck

def vectors(cell, strips):
    """{name: ngspice vector} of the drawn strips in order, then the first data input, which the run also writes."""
    ports = {port.lower() for port in cell.ports}
    names = list(strips) + [name for name in (cell.data[0].name,) if name not in strips]
    return {name: f"v({name.lower()})" if name.lower() in ports else f"v(xdut.{name.lower()})" for name in names}


def pwl(points, scale=1e-9):
    return " ".join(f"{time * scale:.6g} {volts:.6g}" for time, volts in points)


def clock_points(vdd):
    points = [(0.0, 0.0)]
    for rise in CLK_RISES:
        fall = rise + HIGH
        points += [(rise - CLK_RAMP / 2, 0.0), (rise + CLK_RAMP / 2, vdd), (fall - CLK_RAMP / 2, vdd),
                   (fall + CLK_RAMP / 2, 0.0)]
    return points + [(STOP, 0.0)]


def noise_points(amplitude, start, duration):
    """Trapezoid whose first 50% crossing lies start ns after the second CLK rise, duration ns wide at half height."""
    first = CLK_RISES[1] + start
    last = first + duration
    half = NOISE_RAMP / 2
    return [(first - half, 0.0), (first + half, amplitude), (last - half, amplitude), (last + half, 0.0)]


def deck(cell, corner, netlist, amplitude, start, duration, strips, load=LOAD, step=1e-12):
    """ngspice deck of the two evaluations: the first input alone, then a noise pulse on every input; amplitude in V,
    times in ns."""
    vdd = corner.vdd
    if not 0 < amplitude <= vdd:
        raise WaveformError(f"a noise amplitude of {amplitude:g} V lies outside 0 to {vdd:g} V")
    if not duration > NOISE_RAMP:
        raise WaveformError(f"a noise pulse of {duration:g} ns is no wider than its {NOISE_RAMP:g} ns edges")
    noise = noise_points(amplitude, start, duration)
    if noise[0][0] < NOISE_EARLIEST or noise[-1][0] > STOP - 0.1:
        raise WaveformError(f"a noise pulse from {noise[0][0]:.4g} ns to {noise[-1][0]:.4g} ns leaves the second cycle "
                            f"({NOISE_EARLIEST:.4g} ns to {STOP - 0.1:.4g} ns)")
    first = [(0.0, 0.0), (A0_RISE, 0.0), (A0_RISE + INPUT_RAMP, vdd), (A0_FALL, vdd), (A0_FALL + INPUT_RAMP, 0.0)]
    data = [pin.name.lower() for pin in cell.data]
    clock, output = cell.clock.lower(), cell.output.name.lower()
    title = (f"{cell.name} waveform {corner.name}, {cell.data[0].name} alone, then {amplitude:g} V of noise on every "
             f"input from {start:g} ns for {duration:g} ns")
    lines = header(title, corner, netlist, cell)

    # add the clock, the inputs and the load
    lines.append(f"vin_{clock} {clock} 0 pwl({pwl(clock_points(vdd))})")
    lines.append(f"vin_{data[0]} {data[0]} 0 pwl({pwl(first + noise + [(STOP, 0.0)])})")
    lines += [f"vin_{name} {name} 0 pwl({pwl([(0.0, 0.0)] + noise + [(STOP, 0.0)])})" for name in data[1:]]
    lines.append(f"cload_{output} {output} 0 {load:.6g}")

    # write every trace at every time point into the run folder
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              f"tran {step:.6g} {STOP * 1e-9:.6g}", f"wrdata traces.txt {' '.join(vectors(cell, strips).values())}",
              'echo "@done"', "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Run

def read_traces(path, wanted_vectors):
    """{name: [(ns, V), ...]} from a wrdata file with one time column and a header of vector names, the columns being
    wanted_vectors ({name: vector}) in order."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"the run wrote no traces at {path}")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise WaveformError(f"{path} is empty")
    names = lines[0].split()
    wanted = ["time", *wanted_vectors.values()]
    if names != wanted:
        raise WaveformError(f"{path} has the columns {' '.join(names)}, not {' '.join(wanted)}")
    traces = {name: [] for name in wanted_vectors}
    last = -math.inf
    for number, line in enumerate(lines[1:], 2):
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise WaveformError(f"{path} line {number}: cannot read {line.strip()!r}") from None
        if len(values) != len(wanted) or not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path} line {number}: cannot read {line.strip()!r}")
        time = values[0] * 1e9
        if time <= last:
            raise WaveformError(f"{path} line {number}: time {time:g} ns does not follow {last:g} ns")
        last = time
        for name, volts in zip(wanted_vectors, values[1:]):
            traces[name].append((time, volts))
    if len(lines) < 3:
        raise WaveformError(f"{path} holds fewer than two time points")
    return traces


def run(cell, corner, netlist, amplitude, start, duration, strips, folder=None, ngspice="ngspice", timeout=600):
    """Traces {name: [(ns, V), ...]} of one run of the deck, made in a fresh folder with one thread."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise WaveformError(f"netlist {netlist} is missing")
    text = deck(cell, corner, netlist, amplitude, start, duration, strips)
    folder = Path(folder or WORK / corner.name)
    log = folder / "ngspice.log"
    try:
        said, code, _ = launch(text, folder, ngspice, timeout)
    except SimulationError as error:
        raise WaveformError(str(error)) from None
    for line in said.splitlines():
        if FATAL.search(line):
            raise WaveformError(f"ngspice said {line.strip()!r} (see {log})")
    if code:
        raise WaveformError(f"ngspice exited with {code} (see {log})")
    if "@done" not in said.split():
        raise WaveformError(f"the run did not reach its end (see {log})")
    return read_traces(folder / "traces.txt", vectors(cell, strips))


# Figures of a run

def check(traces, vdd, strips):
    """Refuse a drawn trace that is missing, empty, out of time order or beyond 0 to VDD by more than the slack."""
    slack = RANGE_SLACK * vdd
    if not strips:
        raise WaveformError("no trace to draw")
    for name in strips:
        points = traces.get(name)
        if not points or len(points) < 2:
            raise WaveformError(f"the trace {name} is missing or empty")
        if any(not (math.isfinite(time) and math.isfinite(volts)) for time, volts in points):
            raise WaveformError(f"the trace {name} holds a value that is not finite")
        if any(after[0] <= before[0] for before, after in zip(points, points[1:])):
            raise WaveformError(f"the times of the trace {name} do not rise")
        low, high = min(volts for _, volts in points), max(volts for _, volts in points)
        if low < -slack or high > vdd + slack:
            raise WaveformError(f"the trace {name} spans {low:.3g} V to {high:.3g} V, beyond 0 to {vdd:g} V")


def level(points, time):
    """Volts at time, read linearly between the two nearest points."""
    for (before, low), (after, high) in zip(points, points[1:]):
        if before <= time <= after:
            return low + (high - low) * (time - before) / (after - before)
    raise WaveformError(f"{time:g} ns lies outside the trace")


def crossings(points, volts, rising=True):
    """Times at which the trace crosses volts in one direction, read linearly."""
    found = []
    for (before, low), (after, high) in zip(points, points[1:]):
        if (low < volts <= high) if rising else (low > volts >= high):
            found.append(before + (after - before) * (volts - low) / (high - low))
    return found


def judge(traces, vdd, strips, clock, output):
    """{node: figures} of every drawn node but the clock over the second evaluation: lowest and highest level in V,
    the time of the highest in ns, the highest in mV rounded up to 0.1 mV, and rise_ps and fall_ps, the delay from
    CLK to the node's first crossing of half VDD in either direction, where it crosses. The output also has end, its
    level at the end of the first evaluation. Fails unless the first evaluation drives the output above 90% of VDD
    and the second keeps it below 10%."""
    check(traces, vdd, strips)
    if clock not in strips or output not in strips:
        raise WaveformError(f"the drawn traces must hold {clock} and {output}")
    edges = crossings(traces[clock], vdd / 2)
    falls = crossings(traces[clock], vdd / 2, rising=False)
    if len(edges) != len(CLK_RISES) or len(falls) != len(CLK_RISES):
        raise WaveformError(f"{clock} rises {len(edges)} times and falls {len(falls)} times, not {len(CLK_RISES)}")
    if not edges[0] < falls[0] < edges[1] < falls[1]:
        raise WaveformError(f"the edges of {clock} are out of order")

    # bound the second evaluation by the outer ends of its CLK ramps
    begin, end = edges[1] - CLK_RAMP / 2, falls[1] + CLK_RAMP / 2
    found = {}
    for name in strips:
        if name == clock:
            continue
        window = [point for point in traces[name] if begin <= point[0] <= end]
        if not window:
            raise WaveformError("the traces do not cover the second evaluation")
        figures = {}
        figures["lowest_at"], figures["lowest"] = min(window, key=lambda point: (point[1], point[0]))
        figures["highest_at"], figures["highest"] = max(window, key=lambda point: (point[1], -point[0]))
        figures["highest_mv"] = math.ceil(figures["highest"] * 1e4) / 10

        # first crossing of half VDD after the second CLK edge, in either direction
        for edge, rising in (("rise_ps", True), ("fall_ps", False)):
            after = [time for time in crossings(traces[name], vdd / 2, rising) if time > edges[1]]
            if after and after[0] <= falls[1]:
                figures[edge] = (after[0] - edges[1]) * 1e3
        found[name] = figures

    found[output]["end"] = level(traces[output], falls[0] - CLK_RAMP / 2)
    if found[output]["end"] < 0.9 * vdd:
        raise WaveformError(f"{output} is at {found[output]['end']:.3g} V at the end of the first evaluation, below "
                            "90% of VDD")
    if found[output]["highest"] > 0.1 * vdd:
        raise WaveformError(f"{output} reaches {found[output]['highest']:.3g} V in the second evaluation, above 10% "
                            "of VDD")
    return found


# Drawing

def distance(point, first, last):
    """Distance from point to the segment from first to last."""
    (x, y), (x0, y0), (x1, y1) = point, first, last
    dx, dy = x1 - x0, y1 - y0
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((x - x0) * dx + (y - y0) * dy) / length))
    return math.hypot(x - x0 - t * dx, y - y0 - t * dy)


def reduce(points, tolerance):
    """The points that draw the polyline within tolerance of every given point, always with the first, the last,
    the highest and the lowest."""
    if len(points) < 3:
        return list(points)
    values = [y for _, y in points]
    keep = {0, len(points) - 1, values.index(max(values)), values.index(min(values))}

    # split each span at its farthest point until every span is close enough, with a stack in place of recursion
    stack = list(zip(sorted(keep), sorted(keep)[1:]))
    while stack:
        first, last = stack.pop()
        if last - first < 2:
            continue
        far, index = max((distance(points[at], points[first], points[last]), at) for at in range(first + 1, last))
        if far > tolerance:
            keep.add(index)
            stack += [(first, index), (index, last)]
    return [points[at] for at in sorted(keep)]


def number(value):
    text = f"{value:.1f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def svg(traces, vdd, strips, clock, source="", generator=GENERATOR):
    """A small SVG of the strips, top to bottom, on a common time axis in ns, with a dashed line at each rising edge
    of the clock; the same traces always give the same bytes."""
    check(traces, vdd, strips)
    if clock not in strips:
        raise WaveformError(f"the drawn traces must hold {clock}")
    if "--" in source or "--" in generator:
        raise WaveformError("an XML comment cannot hold '--'")
    begin = min(traces[name][0][0] for name in strips)
    end = max(traces[name][-1][0] for name in strips)
    if not end > begin:
        raise WaveformError("the traces span no time")
    bottom = TOP + len(strips) * PITCH
    height = bottom + AXIS
    plot = WIDTH - LEFT - RIGHT

    def x_of(time):
        return LEFT + (time - begin) / (end - begin) * plot

    lines = [f"<!-- Generated by {generator} and must not be edited.",
             f"     Drawn from a run of char/waveform.py on the extracted netlist{': ' + source if source else ''}. -->",
             f'<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{height}" viewBox="0 0 {WIDTH} {height}" '
             'font-family="sans-serif" font-size="11">',
             f'<rect width="{WIDTH}" height="{height}" fill="white"/>']

    # draw each strip from 0 to VDD with its label
    for row, name in enumerate(strips):
        top = TOP + row * PITCH + MARGIN + 1
        low = top + STRIP
        lines += [f'<line x1="{LEFT}" y1="{low}" x2="{WIDTH - RIGHT}" y2="{low}" stroke="#bbb"/>',
                  f'<line x1="{LEFT}" y1="{top}" x2="{WIDTH - RIGHT}" y2="{top}" stroke="#ddd" stroke-dasharray="1 2"/>',
                  f'<text x="{LEFT - 8}" y="{top + STRIP / 2 + 4:g}" text-anchor="end">{name}</text>']
        pixels = [(x_of(time), low - volts / vdd * STRIP) for time, volts in traces[name]]
        drawn = []
        for x, y in reduce(pixels, TOLERANCE):
            point = f"{number(x)},{number(y)}"
            if not drawn or drawn[-1] != point:
                drawn.append(point)
        lines.append(f'<polyline fill="none" stroke="#1f4e9e" stroke-width="1.2" points="{" ".join(drawn)}"/>')

    # mark each CLK rising edge across every strip
    for edge in crossings(traces[clock], vdd / 2):
        x = number(x_of(edge))
        lines.append(f'<line x1="{x}" y1="{TOP}" x2="{x}" y2="{bottom}" stroke="#888" stroke-dasharray="4 3"/>')

    # draw the time axis with a tick every half nanosecond and a label every nanosecond
    lines.append(f'<line x1="{LEFT}" y1="{bottom + 4}" x2="{WIDTH - RIGHT}" y2="{bottom + 4}" stroke="#444"/>')
    tick = math.ceil(begin * 2 - 1e-9)
    while tick / 2 <= end + 1e-9:
        x = number(x_of(tick / 2))
        whole = tick % 2 == 0
        lines.append(f'<line x1="{x}" y1="{bottom + 4}" x2="{x}" y2="{bottom + (9 if whole else 7)}" stroke="#444"/>')
        if whole:
            lines.append(f'<text x="{x}" y="{bottom + 20}" text-anchor="middle">{tick // 2}</text>')
        tick += 1
    lines.append(f'<text x="{WIDTH - RIGHT}" y="{bottom + 32}" text-anchor="end">time (ns)</text>')
    lines.append("</svg>")
    text = "\n".join(lines) + "\n"
    if len(text.encode()) > LIMIT:
        raise WaveformError(f"the drawing takes {len(text.encode())} bytes, above {LIMIT}")
    return text


def describe(cell, corner, netlist, amplitude, start, duration):
    """The settings of a run, for the comment of its drawing."""
    path = Path(netlist).resolve()
    shown = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path.name
    first, last = cell.data[0].name, cell.data[-1].name
    return (f"{shown} at {corner.name}, {first} alone, then noise of {amplitude:g} V on {first} to {last}, "
            f"{duration:g} ns wide at half height, starting {start:g} ns from {cell.clock} rising")


# Command line

def main(argv=None):
    arguments = argparse.ArgumentParser(prog="python -m char.waveform", description=__doc__)
    arguments.add_argument("--cell", required=True, help="a domino gate with cells/NAME/sheet.toml")
    arguments.add_argument("--netlist", help="extracted netlist, by default build/extracted/NAME.spice")
    arguments.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    arguments.add_argument("--amplitude", type=float, required=True, help="V of the noise pulse")
    arguments.add_argument("--start", type=float, required=True, help="ns from CLK rising to the noise's first 50%% crossing")
    arguments.add_argument("--duration", type=float, required=True, help="ns of the noise pulse at half height")
    arguments.add_argument("--work", help="run folder, by default build/waveform/CORNER")
    arguments.add_argument("--out", required=True, help="SVG file to write")
    options = arguments.parse_args(argv)
    corner = CORNERS[options.corner]
    netlist = options.netlist or str(ROOT / "build" / "extracted" / f"{options.cell}.spice")
    try:
        if not isinstance(CELLS.get(options.cell), Domino):
            raise CellError(f"{options.cell} is no domino gate of cells/")
        cell = CELLS[options.cell].check()
        strips = prose.read(cell)["traces"]
        print(f"waveform: running {netlist} at {corner.name}")
        traces = run(cell, corner, netlist, options.amplitude, options.start, options.duration, strips, options.work)
        found = judge(traces, corner.vdd, strips, cell.clock, cell.output.name)
        text = svg(traces, corner.vdd, strips, cell.clock, describe(cell, corner, netlist, options.amplitude,
                                                                    options.start, options.duration),
                   generator="char/waveform.py")
    except (WaveformError, CellError) as error:
        print(f"waveform: FAILED: {error}", file=sys.stderr)
        return 1
    Path(options.out).parent.mkdir(parents=True, exist_ok=True)
    Path(options.out).write_text(text)
    output = found[cell.output.name]
    print(f"waveform: {cell.output.name} {output['end']:.3f} V at the end of the first evaluation, at most "
          f"{output['highest'] * 1000:.1f} mV in the second")
    for name, figures in found.items():
        if name != cell.output.name:
            print(f"waveform: {name} from {figures['lowest']:.3f} V to {figures['highest']:.3f} V in the second "
                  f"evaluation, highest at {figures['highest_at']:.3f} ns")
    print(f"waveform: wrote {options.out} ({len(text.encode())} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
