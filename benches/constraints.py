"""Constraint testbench of the domino gates"""

import concurrent.futures
import dataclasses
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from char import domino, liberty  # noqa: E402
from char.cells import CELLS, Domino  # noqa: E402
from char.liberty import LibertyError  # noqa: E402

CELL = "npg_or8_1"  # the gate that a search runs on unless it is given another
INPUTS = [f"A{index}" for index in range(8)]
PORTS = " ".join(INPUTS + ["CLK", "Z", "VDD", "VSS"])
RESOLUTION = 0.5e-12  # s, the width of a resolved bracket
ITERATIONS = 24  # bisection and widening steps a search may take
SCAN_STEPS = 100  # steps that a scan may take before its bisection
SCAN_STEP = 10e-12  # s between the trials of the fall setup's scan
LIGHT_LOAD = 1e-15  # F on Z for the input window searches, the lightest load of the Liberty grid
HEAVY_LOAD = 100e-15  # F, the max_capacitance of Z
CLK_EDGE = 0.8e-9  # s, 50% of the CLK edge that starts the judged evaluation
HIGH_PHASE = 1.5e-9  # s
JUDGED = 0.5e-9  # s at the end of the high phase over which Z must stay above 90% of VDD
FIRST_EVALUATION = 1.0e-9  # s of CLK high before the low phase of the low width and fall setup searches
REACH = 1.0e-9  # s by which a fall setup search may stretch the low phase
FLOOR_GUARD = 5e-12  # s above a search's floor inside which a shorter case is no legal waveform and is skipped
RECORD = re.compile(r"^@(\w+)((?: \S+)*)$")

# Integrate as the characteriser does, so that a limit found here and one found there differ by their decks alone
OPTIONS = domino.OPTIONS


class BenchError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Search:
    """One bisection of the parameter shift, in seconds, between a passing and a failing side."""

    name: str
    sources: tuple  # netlist lines that use {shift}
    stop: float  # s
    measure: str  # control lines that leave the vector score
    passes: str  # control condition on result, the score of the last run
    passing_low: bool  # True when the low end of the bracket passes
    low: float  # s, starting bracket
    high: float
    checks: tuple = ()  # (name, shift) runs after the search; 'limit' in shift reads the found limit
    floor: float = -1.0  # s, the least legal shift of a search whose high end passes; a check below it is skipped
    step: float = 0.0  # s; a search whose low end passes scans up from it in such steps instead of widening


@dataclasses.dataclass(frozen=True)
class Case:
    """One transient at a fixed shift (s), which leaves its score."""

    name: str
    shift: float
    sources: tuple
    stop: float
    measure: str


def ramp(start_50, slew, rising, vdd):
    """PWL points of a straight edge with its 50% crossing at start_50 and a 20-80% time of slew."""
    half = slew / 0.6 / 2
    before, after = (0, vdd) if rising else (vdd, 0)
    return f"{{{start_50} - {half:.6g}}} {before:g} {{{start_50} + {half:.6g}}} {after:g}"


def deck(search, header, netlist, vdd, cell=CELL):
    """A deck that brackets and bisects one search inside a single ngspice process."""
    lo, hi = (search.low, search.high) if search.passing_low else (search.high, search.low)
    lines = [f"* {cell} constraint search {search.name}", f".include {header}", f".include {netlist}",
             f".option {OPTIONS}", f".param shift={lo:.6g}", f"Xdut {PORTS} {cell}", "Vdd VDD 0 {vdd}", "Vss VSS 0 0"]
    lines += list(search.sources)
    lines += [".control", "set num_threads=1", f"let good = {lo:.6g}", f"let bad = {hi:.6g}",
              f"let span = {abs(hi - lo):.6g}", "let count = 0"]

    # Vectors made before the first run live in the const plot, which every later run can see
    lines += ["let good_ok = 0", "let bad_ok = 0", "let middle = 0", "let check = 0", "let result = 0"]

    # Run one case at shift and leave its score
    def case(shift):
        return [f"alterparam shift = $&{shift}", "reset", f"tran 10p {search.stop:.6g}", *search.measure.splitlines(),
                "let result = score", "destroy all"]

    # Scan up from the passing low end to the first failure, or double down from it while it fails
    lines += ["let ends_ok = 0", "let at_floor = 0", f"let floor = {search.floor:.6g}"]
    if search.step:
        if not search.passing_low:
            raise BenchError(f"{search.name}: only a search whose low end passes can scan")
        lines += ["let scans = 0", "let scanning = 1"]
        lines += case("good") + [f"let good_ok = {search.passes}", "let count = count + 1", "if good_ok eq 1"]
        lines += [f"  while scanning eq 1 and scans lt {SCAN_STEPS}", f"    let bad = good + {search.step:.6g}"]
        lines += ["    " + line for line in case("bad")]
        lines += [f"    let bad_ok = {search.passes}", "    let scans = scans + 1", "    if bad_ok eq 1",
                  "      let good = bad", "    else", "      let scanning = 0", "    end", "  end",
                  "  if scanning eq 1", '    echo "@unresolved scan"', "    quit 1", "  end", "else",
                  "  let bad = good", f"  let span = {search.step:.6g}",
                  f"  while scanning eq 1 and count lt {ITERATIONS}", "    let good = bad - span"]
        lines += ["    " + line for line in case("good")]
        lines += [f"    let good_ok = {search.passes}", "    let count = count + 1", "    if good_ok eq 1",
                  "      let scanning = 0", "    else", "      let bad = good", "      let span = 2 * span", "    end",
                  "  end",
                  "  if scanning eq 1", '    echo "@unresolved bracket"', "    quit 1", "  end", "end",
                  "let count = 0", "let ends_ok = 1"]

    # Widen the bracket until both ends behave, then halve it. A search whose high end passes stops at its floor,
    # where it reports the floor itself as the limit.
    lines += [f"while ends_ok eq 0 and count lt {ITERATIONS}"]
    lines += ["  " + line for line in case("good")]
    lines += [f"  let good_ok = {search.passes}"]
    lines += ["  " + line for line in case("bad")]
    lines += [f"  let bad_ok = {search.passes}", "  let count = count + 1",
              "  if good_ok eq 1 and bad_ok eq 0", "    let ends_ok = 1",
              "  else", "    if bad_ok eq 1 and good_ok eq 1 and bad le floor", "      let at_floor = 1",
              "      let ends_ok = 1", "      let good = bad", "    else", "      let span = 2 * span",
              "      if good_ok eq 0", f"        let good = bad {'-' if search.passing_low else '+'} span", "      end",
              "      if bad_ok eq 1", f"        let bad = good {'+' if search.passing_low else '-'} span", "      end",
              "      if bad lt floor", "        let bad = floor", "      end", "    end", "  end", "end",
              "if ends_ok eq 0", '  echo "@unresolved bracket"', "  quit 1", "end"]
    lines += [f"while abs(bad - good) gt {RESOLUTION:.6g} and at_floor eq 0 and count lt {ITERATIONS}",
              "  let middle = (good + bad) / 2"]
    lines += ["  " + line for line in case("middle")]
    lines += [f"  if {search.passes}", "    let good = middle", "  else", "    let bad = middle", "  end",
              "  let count = count + 1", "end",
              f"if abs(bad - good) gt {RESOLUTION:.6g}", '  echo "@unresolved bisection"', "  quit 1", "end",
              'echo "@limit $&good $&bad $&count"']

    # Run the cases that read the limit
    for name, shift in search.checks:
        lines += [f"let check = {shift.replace('limit', 'good')}", f"if check lt floor + {FLOOR_GUARD:.6g}",
                  f'  echo "@check {name} skipped"', "else"]
        lines += ["  " + line for line in case("check") + [f'echo "@check {name} $&result"']] + ["end"]
    lines += ['echo "@done"', "quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def case_deck(case, header, netlist, vdd, cell=CELL):
    """A deck that runs one case and prints its score."""
    lines = [f"* {cell} constraint case {case.name}", f".include {header}", f".include {netlist}",
             f".option {OPTIONS}", f".param shift={case.shift:.6g}", f"Xdut {PORTS} {cell}", "Vdd VDD 0 {vdd}",
             "Vss VSS 0 0",
             *case.sources, ".control", "set num_threads=1", f"tran 10p {case.stop:.6g}", *case.measure.splitlines(),
             f'echo "@check {case.name} $&score"', 'echo "@done"', "quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_case(text, name):
    """The score of one case run; anything else or nothing fails."""
    score, done = None, False
    for line in (line.strip() for line in text.splitlines() if line.startswith("@")):
        words = line.split()
        if words == ["@done"]:
            done = True
        elif len(words) == 3 and words[:2] == ["@check", name] and score is None:
            try:
                score = float(words[2])
            except ValueError:
                raise BenchError(f"cannot read the line {line!r}") from None
        else:
            raise BenchError(f"cannot read the line {line!r}")
    if score is None or not done:
        raise BenchError(f"the case {name} printed no score or did not reach its end")
    if not math.isfinite(score):
        raise BenchError(f"the case {name} printed a score that is not finite")
    return score


def read_search(text):
    """(limit s, other end s, checks) from a search run; anything unresolved or unread fails."""
    limit, checks, done = None, {}, False
    for line in text.splitlines():
        if not line.startswith("@"):
            continue
        match = RECORD.match(line.strip())
        if not match:
            raise BenchError(f"cannot read the line {line.strip()!r}")
        kind, words = match[1], match[2].split()
        try:
            if kind == "unresolved":
                raise BenchError(f"the search did not resolve its {' '.join(words) or 'limit'}")
            if kind == "limit" and len(words) == 3:
                limit = tuple(float(word) for word in words[:2])
            elif kind == "check" and len(words) == 2:
                checks[words[0]] = None if words[1] == "skipped" else float(words[1])
            elif kind == "done" and not words:
                done = True
            else:
                raise BenchError(f"cannot read the line {line.strip()!r}")
        except ValueError:
            raise BenchError(f"cannot read the line {line.strip()!r}") from None
    if limit is None or not done:
        raise BenchError("the search printed no limit or did not reach its end")
    if not all(math.isfinite(value) for value in (*limit, *checks.values()) if value is not None):
        raise BenchError("the search printed a value that is not finite")
    return limit[0], limit[1], checks


def simulate(name, text, folder, ngspice="ngspice"):
    """(log text, exit code) of one deck, run in a folder of its own with one thread; a line that voids the run fails."""
    folder = Path(folder, name)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    init = Path(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    if not init.is_file():
        raise BenchError(f"the kit's .spiceinit is not at {init}")
    shutil.copy(init, folder / ".spiceinit")
    (folder / "deck.sp").write_text(text)
    environment = os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, env=environment, stdout=log,
                                stderr=subprocess.STDOUT, timeout=1800, check=False)
    text = (folder / "ngspice.log").read_text(errors="replace")
    for line in text.splitlines():
        if re.search(r"(?i)\berror\b|no such vector|not available|non-increasing|singular matrix|timestep too small", line):
            raise BenchError(f"{name}: ngspice said {line.strip()!r}")
    return text, result.returncode


def run(search, header, netlist, vdd, folder, ngspice="ngspice", cell=CELL):
    """(limit, other end, checks) of one search."""
    text, code = simulate(search.name, deck(search, header, netlist, vdd, cell), folder, ngspice)
    try:
        found = read_search(text)
    except BenchError as error:
        raise BenchError(f"{search.name}: {error} (see {Path(folder, search.name, 'ngspice.log')})") from None
    if code:
        raise BenchError(f"{search.name}: ngspice exited with {code}")
    return found


def run_case(case, header, netlist, vdd, folder, ngspice="ngspice", cell=CELL):
    """The score of one case."""
    text, code = simulate(case.name, case_deck(case, header, netlist, vdd, cell), folder, ngspice)
    try:
        score = read_case(text, case.name)
    except BenchError as error:
        raise BenchError(f"{case.name}: {error} (see {Path(folder, case.name, 'ngspice.log')})") from None
    if code:
        raise BenchError(f"{case.name}: ngspice exited with {code}")
    return score


# Searches of the input contract

def lowest_z(start, stop):
    """Lines that leave in score the lowest Z from start to stop (s). meas min reads only the time points inside the
    window, so Z at its start, interpolated, is taken too; a gate whose Z is still rising there would otherwise be
    judged by whichever time point the step control happened to place after it."""
    return "\n".join([f"meas tran lowest min v(z) from={start:.6g} to={stop:.6g}",
                      f"meas tran opening find v(z) at={start:.6g}",
                      "let score = lowest", "if opening lt lowest", "  let score = opening", "end"])


def clock(vdd, clk_slew):
    """CLK low, rising at CLK_EDGE and high from then on."""
    return f"Vclk CLK 0 pwl(0 0 {ramp(CLK_EDGE, clk_slew, True, vdd)} 10 {vdd:g})"


def rise_setup(pin, a_slew, clk_slew, setup, vdd):
    """Latest 50% crossing of a single rising input, against CLK 50%, that ends with Z above 90% of VDD."""
    others = [f"V{name} {name} 0 0" for name in INPUTS if name != pin]
    end = CLK_EDGE + HIGH_PHASE
    return Search(
        name=f"rise_{pin}_{a_slew * 1e12:g}_{clk_slew * 1e12:g}",
        sources=(clock(vdd, clk_slew), f"V{pin} {pin} 0 pwl(0 0 {ramp(f'{CLK_EDGE:.6g}+shift', a_slew, True, vdd)} 10 {vdd:g})",
                 *others, f"Cz Z 0 {LIGHT_LOAD:g}"),
        stop=end, measure=lowest_z(end - JUDGED, end),
        passes=f"result gt {0.9 * vdd:.6g}", passing_low=True, low=-setup - 100e-12, high=150e-12,
        checks=(("at_setup", f"{-setup:.6g}"), ("past_limit", f"limit + 1e-12")))


def clock_twice(clk_slew, again, vdd):
    """CLK rising at CLK_EDGE, falling FIRST_EVALUATION later and rising again at again, an expression in s that may
    use shift, all at 50%."""
    fall = CLK_EDGE + FIRST_EVALUATION
    return (f"Vclk CLK 0 pwl(0 0 {ramp(CLK_EDGE, clk_slew, True, vdd)} {ramp(fall, clk_slew, False, vdd)} "
            f"{ramp(again, clk_slew, True, vdd)} 10 {vdd:g})")


def after_evaluation(a_slew, clk_slew, low, vdd):
    """Sources and the time of the first CLK fall at 50% of an evaluation with every input high, followed by a CLK
    low phase of low (s) and all eight inputs falling together at shift from the next CLK rise. An input may first
    fall as CLK falls, so the low phase is stretched where shift asks for an earlier fall."""
    fall = CLK_EDGE + FIRST_EVALUATION
    again = f"{fall:.6g} + max({low:.6g}, {a_slew / 0.6 / 2:.6g} - shift)"
    clk = clock_twice(clk_slew, again, vdd)
    inputs = [f"V{name} {name} 0 pwl(0 {vdd:g} {ramp(f'{again} + shift', a_slew, False, vdd)} 10 0)" for name in INPUTS]
    return (clk, *inputs, f"Cz Z 0 {LIGHT_LOAD:g}"), fall


def highest_z(start, stop):
    """Lines that leave in score the highest Z from start to stop, vectors or numbers in s. meas max reads only the
    time points inside the window, so Z at its start, interpolated, is taken too; a Z still falling from the
    evaluation before would otherwise be judged by whichever time point the step control placed after the start."""
    return [f"meas tran highest max v(z) from={start} to={stop}", f"meas tran opening find v(z) at={start}",
            "let score = highest", "if opening gt highest", "  let score = opening", "end"]


def highest_z_after(fall, vdd):
    """Lines that leave in score the highest Z over the evaluation after the second CLK rise, or VDD where Z was not
    high when CLK fell."""
    return "\n".join([f"meas tran first find v(z) at={fall:.6g}", f"meas tran again when v(clk)={vdd / 2:.6g} rise=2",
                      f"let until = again + {HIGH_PHASE:.6g}", *highest_z("$&again", "$&until"),
                      f"if first lt {0.9 * vdd:.6g}", f"  let score = {vdd:g}", "end"])


def fall_setup(a_slew, clk_slew, setup, low, vdd):
    """Latest 50% crossing of all eight inputs falling together that keeps Z below 10% of VDD in evaluation, after an
    evaluation with every input high and a CLK low phase of low (s), the stated minimum. The search scans up from
    inputs that fall as CLK falls, because a fall inside the low phase can fail where both a sooner and a later one
    pass."""
    sources, fall = after_evaluation(a_slew, clk_slew, low, vdd)
    return Search(
        name=f"fall_{a_slew * 1e12:g}_{clk_slew * 1e12:g}", sources=sources,
        stop=fall + low + REACH + HIGH_PHASE, measure=highest_z_after(fall, vdd), passes=f"result lt {0.1 * vdd:.6g}",
        passing_low=True, low=a_slew / 0.6 / 2 - low, high=200e-12, step=SCAN_STEP,
        checks=(("at_setup", f"{-setup:.6g}"), ("past_limit", "limit + 1e-12")))


def low_width(clk_slew, width, vdd):
    """Shortest CLK low phase after an evaluation with every input high that leaves Z below 10% of VDD in the next
    one, the inputs falling as CLK falls."""
    full_ramp = clk_slew / 0.6
    fall = CLK_EDGE + FIRST_EVALUATION
    end = fall + 800e-12 + HIGH_PHASE
    clk = clock_twice(clk_slew, f"{fall:.6g}+shift", vdd)
    inputs = [f"V{name} {name} 0 pwl(0 {vdd:g} {ramp(f'{fall + 20e-12 / 0.6 / 2:.6g}', 20e-12, False, vdd)} 10 0)"
              for name in INPUTS]

    # CLK must reach VSS between its edges, so the narrowest low phase tried is one full ramp and a picosecond
    floor = full_ramp + 1e-12
    return Search(
        name=f"low_width_{clk_slew * 1e12:g}",
        sources=(clk, *inputs, f"Cz Z 0 {LIGHT_LOAD:g}"), stop=end,
        measure="\n".join([f"meas tran again when v(clk)={vdd / 2:.6g} rise=2", *highest_z("$&again", f"{end:.6g}")]),
        passes=f"result lt {0.1 * vdd:.6g}", passing_low=False, low=floor, high=800e-12,
        checks=(("at_liberty", f"{width:.6g}"), ("short", "limit - 1e-12")), floor=floor)


def low_evaluate(clk_slew, width, vdd):
    """One evaluation with A0 high after an evaluation with A0 high and a CLK low phase of width (s), judged by the
    lowest Z over its last 0.5 ns. A low phase shorter than tau ends before P has fallen, and the window of the next
    evaluation then opens late and short."""
    fall = CLK_EDGE + FIRST_EVALUATION
    end = fall + width + HIGH_PHASE
    clk = clock_twice(clk_slew, f"{fall:.6g}+shift", vdd)
    others = [f"V{name} {name} 0 0" for name in INPUTS[1:]]
    return Case(name=f"low_evaluate_{clk_slew * 1e12:g}", shift=width,
                sources=(clk, f"VA0 A0 0 {vdd:g}", *others, f"Cz Z 0 {LIGHT_LOAD:g}"), stop=end,
                measure=lowest_z(end - JUDGED, end))


def high_width(pin, clk_slew, width, vdd):
    """Shortest CLK high phase in which Z, at max_capacitance with one input set up, reaches 90% of VDD."""
    others = [f"V{name} {name} 0 0" for name in INPUTS if name != pin]
    end = CLK_EDGE + 3e-9
    clk = f"Vclk CLK 0 pwl(0 0 {ramp(CLK_EDGE, clk_slew, True, vdd)} {ramp(f'{CLK_EDGE:.6g}+shift', clk_slew, False, vdd)} 10 0)"

    # CLK must reach VDD between its edges, as in the low width search
    floor = clk_slew / 0.6 + 1e-12
    return Search(
        name=f"high_width_{pin}_{clk_slew * 1e12:g}",
        sources=(clk, f"V{pin} {pin} 0 {vdd:g}", *others, f"Cz Z 0 {HEAVY_LOAD:g}"), stop=end,
        measure=f"meas tran score max v(z) from={CLK_EDGE:.6g} to={end:.6g}", passes=f"result gt {0.9 * vdd:.6g}",
        passing_low=False, low=floor, high=2.5e-9,
        checks=(("at_liberty", f"{width:.6g}"), ("short", "limit - 1e-12")), floor=floor)


def physical_hold(pin, a_slew, clk_slew, hold, vdd):
    """Earliest fall of a single high input after CLK rises, 50% to 50%, that still ends with Z above 90% of VDD."""
    others = [f"V{name} {name} 0 0" for name in INPUTS if name != pin]
    end = CLK_EDGE + HIGH_PHASE
    return Search(
        name=f"hold_{pin}_{a_slew * 1e12:g}_{clk_slew * 1e12:g}",
        sources=(clock(vdd, clk_slew), f"V{pin} {pin} 0 pwl(0 {vdd:g} {ramp(f'{CLK_EDGE:.6g}+shift', a_slew, False, vdd)} 10 0)",
                 *others, f"Cz Z 0 {LIGHT_LOAD:g}"),
        stop=end, measure=lowest_z(end - JUDGED, end),
        passes=f"result gt {0.9 * vdd:.6g}", passing_low=False, low=-50e-12, high=HIGH_PHASE - JUDGED - 100e-12,
        checks=(("at_contract", f"{HIGH_PHASE + hold:.6g}"),), floor=-CLK_EDGE + a_slew / 0.6 / 2 + 1e-12)


# Liberty figures

def constraint_tables(library, pin, timing_type, cell=CELL):
    """{'rise_constraint': (a slews, clk slews, rows), 'fall_constraint': ...} of one check of pin against CLK, in s."""
    group = library.one("cell", cell).one("pin", pin)
    found = [timing for timing in group.all("timing")
             if timing.attributes.get("related_pin") == "CLK" and timing.attributes.get("timing_type") == timing_type]
    if len(found) != 1:
        raise LibertyError(f"{cell} pin {pin} has {len(found)} {timing_type} checks against CLK")
    tables = {}
    for kind in ("rise_constraint", "fall_constraint"):
        table = found[0].one(kind)
        template = next(other for other in library.groups if other.kind.endswith("_template") and other.names == table.names[:1])
        first, second, rows = liberty.table(library, table)
        order = (template.attributes.get("variable_1"), template.attributes.get("variable_2"))
        if order == ("constrained_pin_transition", "related_pin_transition"):
            tables[kind] = ([value * 1e-9 for value in first], [value * 1e-9 for value in second],
                            [[value * 1e-9 for value in row] for row in rows])
        elif order == ("related_pin_transition", "constrained_pin_transition"):
            tables[kind] = ([value * 1e-9 for value in second], [value * 1e-9 for value in first],
                            [[rows[i][j] * 1e-9 for i in range(len(first))] for j in range(len(second))])
        else:
            raise LibertyError(f"{cell} {pin} {timing_type} uses the template variables {order}")
    return tables


def pulse_widths(library, cell=CELL):
    """{"high": {CLK slew: width}, "low": {...}} of CLK's min_pulse_width check, in s; rise_constraint is the high
    phase."""
    pin = library.one("cell", cell).one("pin", "CLK")
    found = [timing for timing in pin.all("timing") if timing.attributes.get("timing_type") == "min_pulse_width"]
    if len(found) != 1:
        raise LibertyError(f"{cell} CLK has {len(found)} min_pulse_width checks")
    widths = {}
    for kind, phase in (("rise_constraint", "high"), ("fall_constraint", "low")):
        table = found[0].one(kind)
        template = next((other for other in library.groups if other.kind.endswith("_template")
                         and other.names == table.names[:1]), None)
        slews = liberty.values(table if "index_1" in table.attributes else template, "index_1")
        values = liberty.values(table, "values")
        if len(values) != len(slews) or not all(value > 0 for value in values):
            raise LibertyError(f"{cell} CLK min_pulse_width {kind} has {len(values)} values for {len(slews)} slews")
        widths[phase] = {slew * 1e-9: value * 1e-9 for slew, value in zip(slews, values)}
    return widths


def nearest(index, wanted):
    return min(range(len(index)), key=lambda at: (abs(index[at] - wanted), at))


def width_at(widths, clk_slew):
    """The stated pulse width at a CLK slew of another table, which must be one of the width's own slews."""
    found = [slew for slew in widths if abs(slew - clk_slew) < 1e-15]
    if len(found) != 1:
        raise LibertyError(f"no min_pulse_width at the CLK slew of {clk_slew * 1e12:g} ps")
    return widths[found[0]]


def plan(library, vdd, cell=CELL, parts="all"):
    """Every search and case of one corner, with the stated figure that it is judged against; parts "low" keeps
    the two low width searches alone.

    A0 and A7, at the ends of the input strip, are searched at every point of their rise setup tables, and the
    other inputs at the point nearest to 80 ps on both axes, which keeps the bench to about 50 runs a corner."""
    widths = pulse_widths(library, cell)
    lows = [(row, widths["low"][clk_slew], make(clk_slew, widths["low"][clk_slew], vdd))
            for row, make in (("clk_low_width", low_width), ("clk_low_evaluate", low_evaluate))
            for clk_slew in widths["low"]]
    if parts == "low":
        return lows
    if parts != "all":
        raise BenchError(f"no part {parts!r} of the bench")
    searches = []
    for pin in INPUTS:
        slews, clocks, rows = constraint_tables(library, pin, "setup_rising", cell)["rise_constraint"]
        points = [(i, j) for i in range(len(slews)) for j in range(len(clocks))]
        if pin not in ("A0", "A7"):
            points = [(nearest(slews, 80e-12), nearest(clocks, 80e-12))]
        for i, j in points:
            searches.append(("window", rows[i][j], rise_setup(pin, slews[i], clocks[j], rows[i][j], vdd)))

    # Measure the fall table with all eight inputs together, so A0's stands for all, after an evaluation with every
    # input high and the shortest low phase that Liberty allows
    slews, clocks, rows = constraint_tables(library, "A0", "setup_rising", cell)["fall_constraint"]
    for i, a_slew in enumerate(slews):
        for j, clk_slew in enumerate(clocks):
            low = width_at(widths["low"], clk_slew)
            searches.append(("setup_fall", rows[i][j], fall_setup(a_slew, clk_slew, rows[i][j], low, vdd)))

    # Search the pulse widths at every CLK slew, and the physical hold at the middle one
    hold = constraint_tables(library, "A0", "hold_falling", cell)["fall_constraint"]
    searches += lows
    for clk_slew in widths["high"]:
        searches.append(("clk_high_width", widths["high"][clk_slew],
                         high_width("A0", clk_slew, widths["high"][clk_slew], vdd)))
    j = nearest(hold[1], 80e-12)
    clk_slew = hold[1][j]
    high = widths["high"][min(widths["high"], key=lambda slew: abs(slew - clk_slew))]
    searches.append(("hold", high, physical_hold("A0", hold[0][0], clk_slew, hold[2][0][j], vdd)))
    return searches


def figures(row, stated, limit, checks, vdd):
    """(name, value) pairs that the specification rows judge, from one search."""
    ps = 1e12
    percent = 100 / vdd
    if row == "window":
        return [("window_margin_ps", (limit + stated) * ps), ("window_at_setup_pct", checks["at_setup"] * percent),
                ("window_past_limit_pct", checks["past_limit"] * percent)]
    if row == "setup_fall":

        # The check at the stated setup follows the stated low phase, so it is also the case of both constraints
        # at their stated values
        return [("fall_margin_ps", (limit + stated) * ps), ("fall_at_setup_pct", checks["at_setup"] * percent),
                ("fall_past_limit_pct", checks["past_limit"] * percent), ("together_pct", checks["at_setup"] * percent)]
    if row == "clk_low_width":
        found = [("low_margin_ps", (stated - limit) * ps), ("low_at_liberty_pct", checks["at_liberty"] * percent)]
        if checks["short"] is not None:
            found.append(("low_short_pct", checks["short"] * percent))
        return found
    if row == "clk_low_evaluate":
        return [("low_evaluate_at_liberty_pct", checks["clk_low_evaluate"] * percent)]
    if row == "clk_high_width":
        found = [("high_margin_ps", (stated - limit) * ps), ("high_at_liberty_pct", checks["at_liberty"] * percent)]
        if checks["short"] is not None:
            found.append(("high_short_pct", checks["short"] * percent))
        return found
    if row == "hold":
        return [("hold_physical_ps", limit * ps), ("hold_inside_contract_ps", (stated - limit) * ps),
                ("hold_at_contract_pct", checks["at_contract"] * percent)]
    raise BenchError(f"no figures for the row {row}")


def main(argv):
    described = CELLS.get(argv[0]) if len(argv) in (1, 2) else None
    parts = argv[1] if len(argv) == 2 else "all"
    if not isinstance(described, Domino) or list(described.ports) != PORTS.split() or parts not in ("all", "low"):
        print(f"constraints: FAILED: give the name of one domino gate with the ports {PORTS}, and 'low' for the low "
              "width searches alone", file=sys.stderr)
        return 1
    cell = described.name
    try:
        header, netlist, folder = (Path(os.environ[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        corner, vdd = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"constraints: FAILED: the sign-off environment lacks {error}", file=sys.stderr)
        return 1
    try:
        path = ROOT / f"lib/feedforward_domino_{corner}.lib"
        if not path.is_file():
            raise LibertyError(f"no Liberty for the {corner} corner at {path}")
        runs = plan(liberty.read(path.read_text()), vdd, cell, parts)
        workers = max(1, min(4, len(os.sched_getaffinity(0))))
        print(f"constraints: {cell}, {len(runs)} runs at {corner}, {workers} at a time", file=sys.stderr)
        with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
            futures = [pool.submit(run_case if isinstance(job, Case) else run, job, header, netlist, vdd, folder, cell=cell)
                       for _, _, job in runs]
            results = [future.result() for future in futures]
    except (LibertyError, BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"constraints: FAILED: {error}", file=sys.stderr)
        return 1
    for (row, stated, job), result in zip(runs, results):
        if isinstance(job, Case):
            for name, value in figures(row, stated, None, {row: result}, vdd):
                print(f"{name} = {value:.6g}")
            print(f"constraints: {job.name}: highest Z {result:.4f} V", file=sys.stderr)
            continue
        limit, _, checks = result
        for name, value in figures(row, stated, limit, checks, vdd):
            print(f"{name} = {value:.6g}")
        print(f"constraints: {job.name}: limit {limit * 1e12:.2f} ps, stated {stated * 1e12:.2f} ps", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
