"""Hold testbench of the domino gates"""

import concurrent.futures
import dataclasses
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from char.cells import CELLS, Domino  # noqa: E402
from char.ngspice import SimulationError, launch  # noqa: E402

CELL = "npg_or8_1"  # the gate and its kept node unless others are given
NODE = "f"
INPUTS = [f"A{index}" for index in range(8)]
PORTS = " ".join(INPUTS + ["CLK", "Z", "VDD", "VSS"])
HOLD = 10e-6  # s, the stated time for which CLK is held high, or low before an evaluation
EVALUATION = 1.5e-9  # s from the start of the CLK edge
CLK_START = 1e-9  # s, start of the CLK edge in the f_hold and z_hold cases
CLK_RAMP = 100e-12  # s from 0 to 100%, a 60 ps slew from 20 to 80%
INPUT_RAMP = 0.4e-9 / 0.6  # s from 0 to 100%, the 0.4 ns max_transition of A
LOAD = 100e-15  # F on Z, the max_capacitance of Z
MAX_STEP = 5e-9  # s, the longest time step of a hold transient
FINE_STEP = 10e-12  # s, the longest time step around the CLK edge and through the evaluation
ITERATIONS = 24  # bisection steps of the threshold search
RESOLUTION = 10e-6  # V, the width of a resolved threshold bracket
WORKERS = 3
EDGE = 1e-15  # s by which a judged window may pass the ends of the table, for the rounding of the stop time
RECORD = re.compile(r"^@(\w+)((?: \S+)*)$")
FATAL = re.compile(r"(?i)\berror\b|no such vector|not available|non-increasing|singular matrix|timestep too small")

# A behavioural source that reads the circuit temperature, so that every run reports where it ran
PROBE = "Btemperature temperature_probe 0 v=temper"


class BenchError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Case:
    """One transient of the cell, judged between start and stop (s) from the table that it writes."""

    name: str
    sources: tuple
    edge: float  # s, start of the CLK edge
    start: float
    stop: float


# Decks

def threshold_deck(circuit, source, forced, output, low, high, iterations=ITERATIONS, resolution=RESOLUTION):
    """A deck that bisects the level of source at which v(output) equals v(forced), inside one ngspice process.

    The output must lie above the forced node at low and below it at high; otherwise the search stops unresolved."""
    lines = ["* output inverter threshold", *circuit, PROBE, ".control", "set num_threads=1"]

    # Vectors made before the first run live in the const plot, which every later run can see
    lines += [f"let low = {low:.6g}", f"let high = {high:.6g}", "let middle = 0", "let difference = 0",
              "let low_difference = 0", "let high_difference = 0", "let temperature = 0", "let count = 0"]

    def level(name):
        return [f"alter {source} dc = $&{name}", "op", f"let difference = v({output}) - v({forced})",
                "let temperature = v(temperature_probe)", "destroy all"]

    # Check both ends of the bracket
    lines += level("low") + ["let low_difference = difference"]
    lines += level("high") + ["let high_difference = difference", 'echo "@temperature $&temperature"',
                              "if low_difference le 0 or high_difference ge 0",
                              '  echo "@unresolved bracket"', "  quit 1", "end"]

    # Halve the bracket
    lines += [f"while high - low gt {resolution:.6g} and count lt {iterations}", "  let middle = (low + high) / 2"]
    lines += ["  " + line for line in level("middle")]
    lines += ["  if difference gt 0", "    let low = middle", "  else", "    let high = middle", "  end",
              "  let count = count + 1", "end",
              f"if high - low gt {resolution:.6g}", '  echo "@unresolved bisection"', "  quit 1", "end",
              "let middle = (low + high) / 2", 'echo "@threshold $&middle $&count"', 'echo "@done"', "quit 0",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def cell_threshold(header, netlist, vdd, cell=CELL, node=NODE):
    """threshold_deck arguments for the output inverter of a second instance of the cell, its kept node forced
    from VSS to VDD.

    The cell's own devices on the node still drive it, so the forcing source carries their current, which does not
    reach Z."""
    circuit = (f".include {header}", f".include {netlist}",
               f"Xsecond {' '.join(['VSS'] * 9)} ZSECOND VDD VSS {cell}", "Vdd VDD 0 {vdd}", "Vss VSS 0 0",
               f"Vforce xsecond.{node} 0 dc 0")
    return circuit, "vforce", f"xsecond.{node}", "zsecond", 0.0, vdd


def transient_deck(case, header, netlist, cell=CELL, node=NODE):
    # Hold the time step to FINE_STEP from just before the CLK edge to the end of the evaluation with a source
    # of breakpoints. The 5 ns max step that the 10 us phase needs left the CLK-to-Z delay 8 ps long at ff.
    count = round((EVALUATION + 50e-12) / FINE_STEP)
    points = " ".join(f"{case.edge - 50e-12 + index * FINE_STEP:.12g} 0" for index in range(count + 1))
    lines = [f"* {cell} hold case {case.name}", f".include {header}", f".include {netlist}",
             f"Xdut {PORTS} {cell}", "Vdd VDD 0 {vdd}", "Vss VSS 0 0", f"Cz Z 0 {LOAD:g}", *case.sources, PROBE,
             f"Vsteps steps 0 pwl(0 0 {points})",
             ".control", "set num_threads=1", f"tran 10p {case.stop:.9g} 0 {MAX_STEP:g}",
             "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
             f"wrdata wave.txt v(clk) v(a0) v(xdut.{node}) v(z)", "let temperature = v(temperature_probe)[0]",
             'echo "@temperature $&temperature"', 'echo "@done"', "quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def clock(vdd, rise):
    """CLK low until rise, then high to the end."""
    return f"Vclk CLK 0 pwl(0 0 {rise:.9g} 0 {rise + CLK_RAMP:.9g} {vdd:g})"


def cases(vdd):
    """The four transients: f_hold, z_hold and the two evaluations after the low phase."""
    low = [f"V{name} {name} 0 0" for name in INPUTS]
    a0_high = [f"VA0 A0 0 {vdd:g}"] + low[1:]
    a0_rising = [f"VA0 A0 0 pwl(0 0 {HOLD / 2:.9g} 0 {HOLD / 2 + INPUT_RAMP:.9g} {vdd:g})"] + low[1:]
    hold_end = CLK_START + CLK_RAMP + HOLD
    return [Case("f_hold", (clock(vdd, CLK_START), *low), CLK_START, CLK_START, hold_end),
            Case("z_hold", (clock(vdd, CLK_START), *a0_high), CLK_START, CLK_START + EVALUATION, hold_end),
            Case("precharge_low", (clock(vdd, HOLD), *low), HOLD, HOLD, HOLD + EVALUATION),
            Case("precharge_a0", (clock(vdd, HOLD), *a0_rising), HOLD, HOLD, HOLD + EVALUATION)]


# Runs

def run(name, text, folder, ngspice="ngspice"):
    """(records, run folder) of one deck, run in a folder of its own with one thread."""
    folder = Path(folder, name)
    try:
        log_text, code, _ = launch(text, folder, ngspice, timeout=1800)
    except SimulationError as error:
        raise BenchError(f"{name}: {error}") from None
    for line in log_text.splitlines():
        if FATAL.search(line):
            raise BenchError(f"{name}: ngspice said {line.strip()!r}")
    try:
        records = read_records(log_text)
    except BenchError as error:
        raise BenchError(f"{name}: {error} (see {folder / 'ngspice.log'})") from None
    if code:
        raise BenchError(f"{name}: ngspice exited with {code}")
    return records, folder


def read_records(text):
    """{kind: [numbers]} of the @ lines of a run; an unresolved search, a garbled line or a missing end fails."""
    records, done = {}, False
    for line in text.splitlines():
        if not line.startswith("@"):
            continue
        match = RECORD.match(line.strip())
        if not match:
            raise BenchError(f"cannot read the line {line.strip()!r}")
        kind, words = match[1], match[2].split()
        if kind == "unresolved":
            raise BenchError(f"the threshold search did not resolve its {' '.join(words) or 'level'}")
        if kind == "done" and not words:
            done = True
            continue
        if kind not in ("temperature", "threshold") or kind in records or not words:
            raise BenchError(f"cannot read the line {line.strip()!r}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"cannot read the line {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"the line {line.strip()!r} holds a value that is not finite")
        records[kind] = values
    if not done:
        raise BenchError("the run did not reach its end")
    if "temperature" not in records:
        raise BenchError("the run printed no temperature")
    return records


def threshold(records):
    """The threshold in V from the records of a threshold run."""
    if len(records.get("threshold", [])) != 2:
        raise BenchError("the threshold run printed no threshold")
    return records["threshold"][0]


def check_temperature(name, records, temperature):
    found = records["temperature"][0]
    if abs(found - temperature) > 0.01:
        raise BenchError(f"{name} ran at {found:g} C, not at {temperature:g} C")


# Waveforms

def read_wave(path):
    """{column: [values]} of a wrdata table with one time column and a header of names."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no waveform table at {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise BenchError(f"the waveform table {path} is empty")
    names = lines[0].split()
    if names[:1] != ["time"] or len(set(names)) != len(names):
        raise BenchError(f"the waveform table {path} has the header {lines[0].strip()!r}")
    columns = {name: [] for name in names}
    for line in lines[1:]:
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"cannot read the line {line.strip()!r} of {path}") from None
        if len(values) != len(names) or not all(math.isfinite(value) for value in values):
            raise BenchError(f"cannot read the line {line.strip()!r} of {path}")
        for name, value in zip(names, values):
            columns[name].append(value)
    times = columns["time"]
    if len(times) < 2 or any(later < earlier for earlier, later in zip(times, times[1:])):
        raise BenchError(f"the waveform table {path} has no increasing time column")
    return columns


def window(wave, name, start, stop):
    """Values of one column from start to stop, with both ends interpolated."""
    if name not in wave:
        raise BenchError(f"the waveform table has no column {name}")
    times = wave["time"]
    if start < times[0] - EDGE or stop > times[-1] + EDGE or start >= stop:
        raise BenchError(f"the waveform table does not cover {start:.6g} s to {stop:.6g} s")
    start, stop = max(start, times[0]), min(stop, times[-1])
    inside = [value for time, value in zip(times, wave[name]) if start < time < stop]
    return [level_at(wave, name, start)] + inside + [level_at(wave, name, stop)]


def level_at(wave, name, time):
    times, values = wave["time"], wave[name]
    for index in range(1, len(times)):
        if times[index] >= time:
            earlier, later = times[index - 1], times[index]
            if later == earlier:
                return values[index]
            return values[index - 1] + (values[index] - values[index - 1]) * (time - earlier) / (later - earlier)
    raise BenchError(f"the waveform table ends before {time:.6g} s")


def crossing(wave, name, level, rising, after=0.0):
    """First time after `after` at which a column passes level in the given sense, or None."""
    times, values = wave["time"], wave[name]
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        first, second = values[index - 1], values[index]
        if (first < level <= second) if rising else (first > level >= second):
            return times[index - 1] + (level - first) / (second - first) * (times[index] - times[index - 1])
    return None


# Figures

def f_hold(wave, case, level, node=NODE):
    """(lowest level of the kept node, its level at the end, first time it falls through level or None) over the
    hold."""
    values = window(wave, f"v(xdut.{node})", case.start, case.stop)
    return min(values), values[-1], crossing(wave, f"v(xdut.{node})", level, False, case.start)


def z_hold(wave, case):
    return min(window(wave, "v(z)", case.start, case.stop))


def precharge_low(wave, case):
    return max(window(wave, "v(z)", case.start, case.stop))


def precharge_a0(wave, case, vdd):
    """(CLK-to-Z delay at half VDD, Z at the end of the evaluation); Z must rise after CLK does."""
    if min(window(wave, "v(a0)", case.start, case.stop)) < 0.9 * vdd:
        raise BenchError("A0 was not high through the evaluation")
    clk = crossing(wave, "v(clk)", vdd / 2, True, case.start)
    z = crossing(wave, "v(z)", vdd / 2, True, case.start)
    if clk is None or z is None or z < clk:
        raise BenchError("Z did not rise to half VDD after CLK in the evaluation with A0 high")
    return z - clk, level_at(wave, "v(z)", case.stop)


def figures(level, results, vdd, node=NODE):
    """(name, value) pairs that the specification rows judge, from the threshold and the four transients."""
    percent = 100 / vdd
    f_low, _, _ = results["f_hold"]
    delay, z_end = results["precharge_a0"]
    return [("threshold_v", level), (f"{node}_low_v", f_low), (f"{node}_margin_mv", (f_low - level) * 1e3),
            ("z_low_pct", results["z_hold"] * percent), ("precharge_z_high_pct", results["precharge_low"] * percent),
            ("precharge_delay_ps", delay * 1e12), ("precharge_z_end_pct", z_end * percent)]


def main(argv):
    described = CELLS.get(argv[0]) if len(argv) == 1 else None
    if not isinstance(described, Domino) or list(described.ports) != PORTS.split() or not described.kept:
        print(f"hold: FAILED: give the name of one domino gate with the ports {PORTS} and a kept node", file=sys.stderr)
        return 1
    cell, node = described.name, described.kept.lower()
    try:
        header, netlist, folder = (Path(os.environ[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        corner, vdd, temperature = (os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                                    float(os.environ["SIGNOFF_TEMP"]))
    except (KeyError, ValueError) as error:
        print(f"hold: FAILED: the sign-off environment lacks {error}", file=sys.stderr)
        return 1
    try:
        for path in (header, netlist):
            if not path.is_file():
                raise BenchError(f"no file at {path}")
        transients = cases(vdd)
        decks = [("threshold", threshold_deck(*cell_threshold(header, netlist, vdd, cell, node)))]
        decks += [(case.name, transient_deck(case, header, netlist, cell, node)) for case in transients]
        print(f"hold: {cell}, {len(decks)} runs at {corner}, {temperature:g} C, {WORKERS} at a time", file=sys.stderr)
        with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
            futures = [pool.submit(run, name, text, folder) for name, text in decks]
            runs = dict(zip((name for name, _ in decks), (future.result() for future in futures)))

        # Check the temperature of every run and read the threshold
        for name, (records, _) in runs.items():
            check_temperature(name, records, temperature)
        level = threshold(runs["threshold"][0])
        steps = runs["threshold"][0]["threshold"][1]
        print(f"hold: threshold {level:.6f} V after {steps:g} bisection steps", file=sys.stderr)

        # Judge the transients
        by_name = {case.name: case for case in transients}
        waves = {name: read_wave(runs[name][1] / "wave.txt") for name in by_name}
        results = {"f_hold": f_hold(waves["f_hold"], by_name["f_hold"], level, node),
                   "z_hold": z_hold(waves["z_hold"], by_name["z_hold"]),
                   "precharge_low": precharge_low(waves["precharge_low"], by_name["precharge_low"]),
                   "precharge_a0": precharge_a0(waves["precharge_a0"], by_name["precharge_a0"], vdd)}
        found = figures(level, results, vdd, node)
    except (BenchError, OSError) as error:
        print(f"hold: FAILED: {error}", file=sys.stderr)
        return 1

    f_low, f_end, crossed = results["f_hold"]
    below = ("never below the threshold" if crossed is None
             else f"below the threshold from {(crossed - CLK_START) * 1e9:.1f} ns after the CLK edge starts")
    print(f"hold: f_hold lowest {node.upper()} {f_low:.6f} V, {f_end:.6f} V at the end, {below}", file=sys.stderr)
    for name, value in found:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
