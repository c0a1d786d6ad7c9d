"""Decks and figures of clocked domino gates"""

import math

from . import search
from .cells import condition, evaluate
from .liberty import CellFigures
from .ngspice import START, SimulationError, header

# The domino decks leave trtol at its default. On the npg_or8_1 schematic at ss this moved delays by 0.1% and
# transitions by 1% against trtol=0.15, and made each transient about 2.5 times faster.
OPTIONS = "method=gear reltol=1e-4 chgtol=1e-16 seed=1"
CLOCK_VALUES = ("rise_delay", "rise_lower", "rise_upper", "rise_high", "rise_charge", "rise_current", "rise_final",
                "fall_delay", "fall_lower", "fall_upper", "fall_charge", "fall_current", "fall_final")
DATA_VALUES = ("delay", "lower", "upper", "final")
SEARCH_VALUES = ("limit", "count")
CAPACITANCE_VALUES = ("rise_charge", "rise_current", "fall_charge", "fall_current")
STEP = 0.02  # ns, the longest time step of a search transient
GAP = 0.001  # ns, how far before the end of a window its closing values are read
EVERY = "every"  # the side state of the clock arc with every data input high


def seconds(value):
    """A time in ns, written in seconds."""
    return f"{value * 1e-9:.9g}"


def points(*pairs):
    """PWL text of (ns, V) pairs."""
    return " ".join(f"{seconds(at)} {volts:g}" for at, volts in pairs)


def ramp(slew):
    """Full swing time in ns of a straight edge whose 20-80% time is slew."""
    return slew / 0.6


def end(value):
    """A stop time in ns on a whole picosecond."""
    return round(value, 3)


def deck(cell, corner, netlist, title, levels, moving, load):
    """Header, sources and load of one domino deck: DC levels where given, a PWL to be altered on the moving pins."""
    lines = header(f"{cell.name} {title} {corner.name}", corner, netlist, cell, OPTIONS)
    for pin in cell.inputs:
        name = pin.name.lower()
        if pin.name in moving:
            lines.append(f"vin_{name} {name} 0 pwl(0 0 1 0)")
        else:
            lines.append(f"vin_{name} {name} 0 {corner.vdd * levels.get(pin.name, 0):g}")
    out = cell.output.name.lower()
    lines += [f"cload_{out} {out} 0 {load * 1e-12:.6g}", ".control", "set num_threads=1"]
    return lines


def finish(lines):
    return "\n".join(lines + ['echo "@done"', "quit", ".endc", ".end"]) + "\n"


def echo(key, names):
    return [f'echo "@value {key} {name} $&{name}"' for name in names]


def entry(values, key, names, where):
    """values[key], after checking that it holds every name."""
    point = values.get(key) if isinstance(values, dict) else None
    if not isinstance(point, dict) or any(name not in point for name in names):
        raise SimulationError(f"{where}: no {', '.join(names)} for {key}")
    return point


def order(cell):
    """(i, j) of every constraint point, row by row of clock slew and back and forth along the data slews, so that
    each point follows a neighbour."""
    found = []
    for j, _ in enumerate(cell.clock_slews):
        row = range(len(cell.constrained_slews))
        found += [(i, j) for i in (row if j % 2 == 0 else reversed(row))]
    return found


def prediction(cell, visited):
    """Where the search of the last point of visited starts, from the results of the points before it: the step of
    the two points before it in its row carried on, scaled by the slews; else the row before moved by the step
    between the same two columns; else its neighbour."""
    slews = cell.constrained_slews
    i, j = visited[-1]
    row = [column for column, other in visited[:-1] if other == j]
    if len(row) >= 2:
        before, last = row[-2:]
        lean = (slews[i] - slews[last]) / (slews[last] - slews[before])
        return f"{result(last, j)} + ({result(last, j)} - {result(before, j)}) * {lean:.9g}"
    if len(row) == 1 and {(i, j - 1), (row[0], j - 1)} <= set(visited):
        return f"{result(row[0], j)} + {result(i, j - 1)} - {result(row[0], j - 1)}"
    return result(*visited[-2])


def result(i, j):
    return search.result(f"p{i}_{j}")


# Clock to output

def clock_window(cell, slew, load):
    """(clock fall start, stop) in ns of a clock arc run; each phase lasts one window."""
    window = cell.window(slew, load)
    return START + window, end(START + 2 * window)


def sides(cell):
    """The side states of the clock arc: each data input alone high, and every data input high. The footer of a
    domino gate leaves its source node charged through every input that is high, so the precharge can be slowest
    with all of them high."""
    return [pin.name for pin in cell.data] + [EVERY]


def clock_deck(cell, corner, netlist, side):
    """A deck that sweeps the grid with side alone high, or every input with EVERY: the clock rises to evaluate,
    then falls to precharge."""
    clock, out = cell.clock.lower(), cell.output.name.lower()
    vdd, middle = corner.vdd, corner.vdd / 2
    function = cell.output.function
    levels = {pin.name: int(side in (pin.name, EVERY)) for pin in cell.data}
    if (evaluate(function, levels | {cell.clock: 0}), evaluate(function, levels | {cell.clock: 1})) != (0, 1):
        raise SimulationError(f"{cell.name}: with {side} high, {cell.clock} does not make {cell.output.name} rise")
    lines = deck(cell, corner, netlist, f"{cell.clock} with {side} high", levels, (cell.clock,), cell.loads[0])
    keys = []
    for i, slew in enumerate(cell.slews):
        for j, load in enumerate(cell.loads):
            key = f"p{i}_{j}"
            falls, stop = clock_window(cell, slew, load)
            edge = ramp(slew)
            wave = points((0, 0), (START, 0), (START + edge, vdd), (falls, vdd), (falls + edge, 0), (stop + 1, 0))
            lines += [f"alter @vin_{clock}[pwl] = [ {wave} ]",
                      f"alter cload_{out} = {load * 1e-12:.6g}",
                      f"tran {seconds(stop / 100)} {seconds(stop)}",
                      f"meas tran rise_delay trig v({clock}) val={middle:g} rise=1 targ v({out}) val={middle:g} rise=1",
                      f"meas tran rise_lower when v({out})={0.2 * vdd:g} rise=1",
                      f"meas tran rise_upper when v({out})={0.8 * vdd:g} rise=1",
                      f"meas tran rise_high when v({out})={0.9 * vdd:g} rise=1",
                      f"meas tran rise_charge integ i(vvdd) from={seconds(START)} to={seconds(falls)}",
                      f"meas tran rise_current find i(vvdd) at={seconds(falls - GAP)}",
                      f"meas tran rise_final find v({out}) at={seconds(falls - GAP)}",
                      f"meas tran fall_delay trig v({clock}) val={middle:g} fall=1 targ v({out}) val={middle:g} fall=1",
                      f"meas tran fall_lower when v({out})={0.2 * vdd:g} fall=1",
                      f"meas tran fall_upper when v({out})={0.8 * vdd:g} fall=1",
                      f"meas tran fall_charge integ i(vvdd) from={seconds(falls)} to={seconds(stop)}",
                      f"meas tran fall_current find i(vvdd) at={seconds(stop - GAP)}",
                      f"meas tran fall_final find v({out}) at={seconds(stop - GAP)}"]
            lines += echo(key, CLOCK_VALUES) + ["destroy all"]
            keys.append(key)
    return finish(lines), keys


def clock_point(cell, corner, side, key, values, slew, load):
    """{edge: (delay, transition, energy)} in ns and pJ of one clock run, after checking that it settled."""
    vdd = corner.vdd
    where = f"{corner.name} {cell.name} {cell.clock} with {side} high {key}"
    point = entry(values, key, CLOCK_VALUES, where)
    falls, stop = clock_window(cell, slew, load)
    found = {}
    for edge, target, window in (("rise", vdd, falls - START), ("fall", 0.0, stop - falls)):
        if abs(point[f"{edge}_final"] - target) > 0.02 * vdd:
            raise SimulationError(f"{where}: {cell.output.name} ends its {edge} at {point[f'{edge}_final']:.4g} V, "
                                  f"not settled at {target:g} V")
        lower, upper = point[f"{edge}_lower"], point[f"{edge}_upper"]
        transition = upper - lower if edge == "rise" else lower - upper
        if transition <= 0 or point[f"{edge}_delay"] <= 0:
            raise SimulationError(f"{where}: the {edge} crossings are out of order")
        energy = -vdd * (point[f"{edge}_charge"] - point[f"{edge}_current"] * window * 1e-9)
        if edge == "rise":
            energy -= load * 1e-12 * vdd ** 2
        found[edge] = (point[f"{edge}_delay"] * 1e9, transition * 1e9, energy * 1e12)
    return found


def clock_values(cell, corner, side, values):
    """The values of one side's clock runs, after checking every grid point."""
    for i, slew in enumerate(cell.slews):
        for j, load in enumerate(cell.loads):
            clock_point(cell, corner, side, f"p{i}_{j}", values, slew, load)
    return values


def clock_tables(cell, corner, runs):
    """Tables of the clock arc, the slowest side, and the high phase that each clock slew needs.

    runs is {side: values of its clock deck}. Each grid point and edge takes the side whose delay is longest there,
    with that side's transition and energy, because no one side need be the slowest everywhere. The slowest side
    that the searches take is a single input."""
    if set(runs) != set(sides(cell)):
        raise SimulationError(f"{cell.name}: clock runs are missing for "
                              f"{', '.join(sorted(set(sides(cell)) - set(runs))) or 'no side'}")
    tables = {edge: {"cell": [], "transition": [], "power": []} for edge in ("rise", "fall")}
    chosen = {}
    for i, slew in enumerate(cell.slews):
        for table in (table for edge in tables.values() for table in edge.values()):
            table.append([])
        for j, load in enumerate(cell.loads):
            key = f"p{i}_{j}"
            measured = {side: clock_point(cell, corner, side, key, values, slew, load) for side, values in runs.items()}
            for edge, table in tables.items():
                side = max(sorted(measured), key=lambda name: measured[name][edge][0])
                chosen[key, edge] = side
                for kind, value in zip(("cell", "transition", "power"), measured[side][edge]):
                    table[kind][-1].append(value)

    # take the slowest single input at the heaviest load and the data arcs' clock slew
    heavy = len(cell.loads) - 1
    at = next(i for i, slew in enumerate(cell.slews) if abs(slew - cell.data_clock_slew) < 1e-9)
    key = f"p{at}_{heavy}"
    slowest = max(sorted(pin.name for pin in cell.data), key=lambda name: runs[name][key]["rise_delay"])

    # measure the high phase from the clock at 50% to the output at 90%, heaviest load, every side
    high = {}
    for slew in cell.clock_slews:
        i = next(i for i, step in enumerate(cell.slews) if abs(step - slew) < 1e-9)
        reached = [runs[side][f"p{i}_{heavy}"]["rise_high"] * 1e9 - (START + ramp(slew) / 2) for side in runs]
        if min(reached) <= 0:
            raise SimulationError(f"{corner.name} {cell.name}: {cell.output.name} reaches 90% before {cell.clock} rises")

        # keep each phase as long as the clock's own edge, which it needs to reach the rail
        high[slew] = max(max(reached), ramp(slew))
    return tables, slowest, high


# Data to output

def data_deck(cell, corner, netlist, pin, setups=None):
    """A deck that sweeps the grid of a data pin rising at its rise setup before the clock, setups being
    {slew: setup in ns} at the data arcs' clock slew, or the cell's data_late after the clock."""
    into, clock, out = pin.lower(), cell.clock.lower(), cell.output.name.lower()
    vdd, middle = corner.vdd, corner.vdd / 2
    late = cell.data_late is not None
    title = f"{pin} rise {cell.data_late:g} ns after {cell.clock}" if late else f"{pin} rise at setup"
    lines = deck(cell, corner, netlist, title, {}, (pin, cell.clock), cell.loads[0])
    if late:
        setups = {slew: -cell.data_late for slew in cell.slews}
    elif setups is None or sorted(setups) != sorted(cell.slews):
        raise SimulationError(f"{cell.name} {pin}: the data arcs need a setup at each of the slews {cell.slews}")
    keys = []
    for i, slew in enumerate(cell.slews):
        setup = setups[slew]
        edge, clock_edge = ramp(slew), ramp(cell.data_clock_slew)
        middle_at = START + max(clock_edge / 2, edge / 2 + setup)
        arrives = middle_at - setup
        for j, load in enumerate(cell.loads):
            key = f"p{i}_{j}"
            stop = data_stop(cell, slew, load, setup)
            lines += [f"alter @vin_{into}[pwl] = [ "
                      f"{points((0, 0), (arrives - edge / 2, 0), (arrives + edge / 2, vdd), (stop + 1, vdd))} ]",
                      f"alter @vin_{clock}[pwl] = [ "
                      f"{points((0, 0), (middle_at - clock_edge / 2, 0), (middle_at + clock_edge / 2, vdd), (stop + 1, vdd))} ]",
                      f"alter cload_{out} = {load * 1e-12:.6g}",
                      f"tran {seconds(stop / 100)} {seconds(stop)}",
                      f"meas tran delay trig v({into}) val={middle:g} rise=1 targ v({out}) val={middle:g} rise=1",
                      f"meas tran lower when v({out})={0.2 * vdd:g} rise=1",
                      f"meas tran upper when v({out})={0.8 * vdd:g} rise=1",
                      f"meas tran final find v({out}) at={seconds(stop - GAP)}"]
            lines += echo(key, DATA_VALUES) + ["destroy all"]
            keys.append(key)
    return finish(lines), keys


def data_stop(cell, slew, load, setup):
    edge, clock_edge = ramp(slew), ramp(cell.data_clock_slew)
    middle_at = START + max(clock_edge / 2, edge / 2 + setup)
    start = middle_at - setup if cell.data_late is not None else middle_at
    return end(start + cell.window(max(slew, cell.data_clock_slew), load))


def data_tables(cell, corner, pin, values):
    """cell_rise and rise_transition of one data arc, after checking that the output rose and settled."""
    vdd = corner.vdd
    tables = {"cell": [], "transition": []}
    for i, _ in enumerate(cell.slews):
        for table in tables.values():
            table.append([])
        for j, _ in enumerate(cell.loads):
            key = f"p{i}_{j}"
            where = f"{corner.name} {cell.name} {pin} to {cell.output.name} {key}"
            point = entry(values, key, DATA_VALUES, where)
            if abs(point["final"] - vdd) > 0.02 * vdd:
                raise SimulationError(f"{where}: {cell.output.name} ends at {point['final']:.4g} V, not settled at {vdd:g} V")
            transition = point["upper"] - point["lower"]
            if transition <= 0:
                raise SimulationError(f"{where}: the 20% and 80% crossings are out of order")
            tables["cell"][-1].append(point["delay"] * 1e9)
            tables["transition"][-1].append(transition * 1e9)
    return tables


# Searches

def trial_edges(cell, data_slew, clock_slew):
    """Trial lines that place a data edge at s_x from the clock at 50%, the earlier edge starting at START, and set
    s_end at the end of the evaluation."""
    edge, clock_edge = ramp(data_slew), ramp(clock_slew)
    return [f"let s_tc = {seconds(START + clock_edge / 2)}",
            f"if {seconds(edge / 2)} - s_x gt {seconds(clock_edge / 2)}",
            f"  let s_tc = {seconds(START + edge / 2)} - s_x",
            "end",
            *edges_from_clock(cell, edge, clock_edge)]


def edges_from_clock(cell, edge, clock_edge):
    """Trial lines that place the data edge at s_x and the clock edge from s_tc, both at 50%, and the end of the
    evaluation after it (all ns of full edges)."""
    return [f"let s_a0 = s_tc + s_x - {seconds(edge / 2)}",
            f"let s_a1 = s_a0 + {seconds(edge)}",
            f"let s_c0 = s_tc - {seconds(clock_edge / 2)}",
            f"let s_c1 = s_c0 + {seconds(clock_edge)}",
            f"let s_end = s_tc + {seconds(cell.evaluation)}",
            f"let s_from = s_end - {seconds(cell.judged)}",
            f"let s_stop = s_end + {seconds(GAP)}",
            "let s_far = s_stop + 1e-9"]


SCRATCH = ("s_tc", "s_a0", "s_a1", "s_c0", "s_c1", "s_end", "s_from", "s_stop", "s_far", "s_t3", "s_first")


def alter(pin, low, high):
    """An alter line for an edge from s_a0 to s_a1 between two levels."""
    return f"alter @vin_{pin.lower()}[pwl] = [ 0 {low:g} $&s_a0 {low:g} $&s_a1 {high:g} $&s_far {high:g} ]"


def clock_rise(cell, vdd):
    return f"alter @vin_{cell.clock.lower()}[pwl] = [ 0 0 $&s_c0 0 $&s_c1 {vdd:g} $&s_far {vdd:g} ]"


def judge_high(cell, vdd):
    """Lines that pass a trial whose output stays above 90% over the judged end of the evaluation. meas min reads
    only the time points inside the window, so the output at its start is read too."""
    out = cell.output.name.lower()
    return [f"meas tran m_low min v({out}) from=$&s_from to=$&s_end",
            f"meas tran m_open find v({out}) at=$&s_from",
            f"let s_ok = (m_low gt {0.9 * vdd:g}) & (m_open gt {0.9 * vdd:g})"]


def fall_trial(cell, data, data_slew, clock_slew, low, vdd):
    """Trial lines of the fall setup: an evaluation with every data input high, a clock low phase of low (ns), and
    the data inputs falling together at s_x from the next clock rise at 50%. An input may first fall as the clock
    falls, so the low phase is stretched where s_x asks for an earlier fall."""
    clock, out = cell.clock.lower(), cell.output.name.lower()
    edge, clock_edge = ramp(data_slew), ramp(clock_slew)
    rises = START + clock_edge / 2
    falls = rises + cell.first_evaluation
    wave = points((0, 0), (rises - clock_edge / 2, 0), (rises + clock_edge / 2, vdd), (falls - clock_edge / 2, vdd),
                  (falls + clock_edge / 2, 0))
    lines = [f"let s_tc = {seconds(falls + low)}",
             f"if {seconds(falls + edge / 2)} - s_x gt s_tc",
             f"  let s_tc = {seconds(falls + edge / 2)} - s_x",
             "end",
             *edges_from_clock(cell, edge, clock_edge),
             f"alter @vin_{clock}[pwl] = [ {wave} $&s_c0 0 $&s_c1 {vdd:g} $&s_far {vdd:g} ]"]
    lines += [alter(name, vdd, 0) for name in data]
    lines += [f"tran {seconds(STEP)} $&s_stop",
              f"meas tran m_before find v({out}) at={seconds(falls - clock_edge / 2)}",
              f"meas tran m_high max v({out}) from=$&s_tc to=$&s_end",
              f"meas tran m_start find v({out}) at=$&s_tc",
              f"let s_ok = (m_before gt {0.9 * vdd:g}) & (m_high lt {0.1 * vdd:g}) & (m_start lt {0.1 * vdd:g})"]
    return lines


def setup_deck(cell, corner, netlist, pin=None, lows=None):
    """A deck that finds every constraint point of the rise setup of pin, or with no pin the fall setup of all data
    pins falling together after an evaluation with every data input high and a clock low phase of lows[clock slew]
    (ns), the stated minimum. The limits are the latest crossings at 50% against the clock at 50%."""
    vdd = corner.vdd
    data = [pin] if pin else [other.name for other in cell.data]
    title = f"{pin} setup rise" if pin else "setup fall"
    if not pin and (lows is None or sorted(lows) != sorted(cell.clock_slews)):
        raise SimulationError(f"{cell.name}: the fall setup needs a low phase at each of the clock slews {cell.clock_slews}")

    # judge at the lightest load, where a late input glitches Z high and back; at 15 fF and 100 fF on the schematic
    # the same input still evaluated 2 ps later
    visited = order(cell)
    keys = [f"p{i}_{j}" for i, j in visited]
    lines = deck(cell, corner, netlist, title, {}, data + [cell.clock], cell.loads[0]) + search.declarations(keys, SCRATCH)
    for number, (key, (i, j)) in enumerate(zip(keys, visited)):
        if pin:
            trial = trial_edges(cell, cell.constrained_slews[i], cell.clock_slews[j])
            trial += [alter(pin, 0, vdd), clock_rise(cell, vdd), f"tran {seconds(STEP)} $&s_stop"] + judge_high(cell, vdd)
            trial.append("destroy all")
            first = number == 0
            guess = cell.guess("rise") if first else prediction(cell, visited[:number + 1])
            lines += search.limit(key, trial, cell.resolution, cell.iterations, guess,
                                  cell.first_bracket if first else cell.bracket, (-cell.reach, cell.reach))
            continue

        # scan up from an input that falls as the clock falls, because a fall inside the low phase can fail where
        # both a sooner and a later one pass
        low = lows[cell.clock_slews[j]]
        trial = fall_trial(cell, data, cell.constrained_slews[i], cell.clock_slews[j], low, vdd) + ["destroy all"]
        lines += search.scan(key, trial, cell.resolution, cell.scan_step, ramp(cell.constrained_slews[i]) / 2 - low,
                             cell.iterations, cell.scan_steps, (-cell.reach, cell.reach))
    return finish(lines), keys


def hold_deck(cell, corner, netlist, pin):
    """A deck that finds the earliest fall of pin, alone high, after the clock rises that still evaluates."""
    vdd = corner.vdd
    lines = deck(cell, corner, netlist, f"{pin} hold", {}, (pin, cell.clock), cell.loads[0])
    lines += search.declarations(["hold"], SCRATCH)
    trial = trial_edges(cell, cell.specify_slew, cell.data_clock_slew)
    trial += [alter(pin, vdd, 0), clock_rise(cell, vdd), f"tran {seconds(STEP)} $&s_stop"] + judge_high(cell, vdd)
    trial.append("destroy all")
    lines += search.limit("hold", trial, cell.resolution, cell.iterations, cell.guess("hold"), cell.first_bracket,
                          (-cell.reach, cell.reach), -1)
    return finish(lines), ["hold"]


def low_deck(cell, corner, netlist):
    """A deck that finds, at each clock slew, the shortest low phase (50% to 50%) after which the gate both
    precharges and evaluates again. After an evaluation with every data input high, the inputs falling as the clock
    falls, the next evaluation must keep the output low. After an evaluation with the first data input high, which
    stays high, the next evaluation must end high, because a low phase that ends before the gate's own internal
    clocks have settled can shorten the next evaluation. A phase shorter than the clock's own edge never reaches the
    rail, so it fails without a transient."""
    vdd, clock, out = corner.vdd, cell.clock.lower(), cell.output.name.lower()
    data = [pin.name for pin in cell.data]
    keys = [f"p{j}" for j, _ in enumerate(cell.clock_slews)]
    lines = deck(cell, corner, netlist, f"{cell.clock} low phase after every input", {}, data + [cell.clock],
                 cell.loads[0])
    lines += search.declarations(keys, SCRATCH)
    data_edge = ramp(cell.constrained_slews[0])
    for j, (key, slew) in enumerate(zip(keys, cell.clock_slews)):
        edge = ramp(slew)
        rises = START + edge / 2
        falls = rises + cell.first_evaluation
        falling = [f"  alter @vin_{name.lower()}[pwl] = [ {points((0, vdd), (falls, vdd), (falls + data_edge, 0))} "
                   "$&s_far 0 ]" for name in data]
        held = [f"  alter @vin_{name.lower()}[pwl] = [ 0 {vdd if name == data[0] else 0:g} $&s_far "
                f"{vdd if name == data[0] else 0:g} ]" for name in data]
        trial = [f"if s_x le {seconds(edge)}",
                 "  let s_ok = 0",
                 "else",
                 f"  let s_t3 = {seconds(falls)} + s_x",
                 f"  let s_c0 = s_t3 - {seconds(edge / 2)}",
                 f"  let s_c1 = s_t3 + {seconds(edge / 2)}",
                 f"  let s_end = s_t3 + {seconds(cell.evaluation)}",
                 f"  let s_from = s_end - {seconds(cell.judged)}",
                 f"  let s_stop = s_end + {seconds(GAP)}",
                 "  let s_far = s_stop + 1e-9",
                 f"  alter @vin_{clock}[pwl] = [ {points((0, 0), (rises - edge / 2, 0), (rises + edge / 2, vdd))} "
                 f"{points((falls - edge / 2, vdd), (falls + edge / 2, 0))} $&s_c0 0 $&s_c1 {vdd:g} $&s_far {vdd:g} ]",
                 *falling,
                 f"  tran {seconds(STEP)} $&s_stop",
                 f"  meas tran m_before find v({out}) at={seconds(falls - edge / 2)}",
                 f"  meas tran m_high max v({out}) from=$&s_t3 to=$&s_end",
                 f"  meas tran m_start find v({out}) at=$&s_t3",
                 f"  let s_first = (m_before gt {0.9 * vdd:g}) & (m_high lt {0.1 * vdd:g}) & (m_start lt {0.1 * vdd:g})",
                 "  destroy all",
                 *held,
                 f"  tran {seconds(STEP)} $&s_stop",
                 f"  meas tran m_before find v({out}) at={seconds(falls - edge / 2)}",
                 f"  meas tran m_low min v({out}) from=$&s_from to=$&s_end",
                 f"  meas tran m_open find v({out}) at=$&s_from",
                 f"  let s_ok = s_first & (m_before gt {0.9 * vdd:g}) & (m_low gt {0.9 * vdd:g}) & "
                 f"(m_open gt {0.9 * vdd:g})",
                 "  destroy all",
                 "end"]
        lines += search.limit(key, trial, cell.resolution, cell.iterations,
                              search.result(keys[j - 1]) if j else cell.guess("low"),
                              cell.bracket if j else cell.first_bracket, (0, cell.reach), -1)
    return finish(lines), keys


def stated_lows(cell, found):
    """{clock slew: stated low width in ns} from the limits of a low width search."""
    return {slew: stated(cell, found[f"p{j}"]) for j, slew in enumerate(cell.clock_slews)}


def scan_count(cell):
    """The most transients that one point of a scanned search may take: its scan, then its doubling and bisection."""
    return cell.iterations + cell.scan_steps + 1


def limits(cell, corner, values, keys, what, most=None):
    """{key: limit in ns} of a search run, each checked to be finite and counted; most is the count that a point
    may take, the cell's iterations unless given."""
    found = {}
    most = cell.iterations if most is None else most
    for key in keys:
        point = entry(values, key, SEARCH_VALUES, f"{corner.name} {cell.name} {what}")
        if point["count"] < 1 or point["count"] > most:
            raise SimulationError(f"{corner.name} {cell.name} {what} {key}: {point['count']:g} transients is no count")
        found[key] = point["limit"] * 1e9
    return found


def stated(cell, value):
    """A measured limit in ns with the margin and the allowance added, rounded up to a whole picosecond."""
    return math.ceil(round((value + cell.margin + cell.allowance) * 1000, 6)) / 1000


def stated_setup(cell, limit):
    """The stated setup in ns of a search's limit (the latest data crossing after the clock), no less than the
    cell's contract setup where it has one."""
    value = stated(cell, -limit)
    return value if cell.contract_setup is None else max(value, cell.contract_setup)


def constraint_rows(cell, found):
    """Rows over constrained slews, columns over clock slews, of the stated setup, in ns."""
    return [[stated_setup(cell, found[f"p{i}_{j}"]) for j, _ in enumerate(cell.clock_slews)]
            for i, _ in enumerate(cell.constrained_slews)]


def setup_row(cell, rows):
    """{arc slew: rise setup} at the data arcs' clock slew."""
    j = next(j for j, slew in enumerate(cell.clock_slews) if abs(slew - cell.data_clock_slew) < 1e-9)
    return {slew: rows[next(i for i, step in enumerate(cell.constrained_slews) if abs(step - slew) < 1e-9)][j]
            for slew in cell.slews}


def pulse_widths(cell, corner, high, low, hold):
    """{"high", "low": ns over the clock slews}, each limit plus the margin, after checking that the physical hold
    limit lies before the clock falls at the shortest high phase."""
    if set(high) != set(cell.clock_slews) or set(low) != set(cell.clock_slews):
        raise SimulationError(f"{corner.name} {cell.name}: pulse widths are missing for some clock slews")
    widths = {"high": [stated(cell, high[slew]) for slew in cell.clock_slews],
              "low": [stated(cell, low[slew]) for slew in cell.clock_slews]}
    if not 0 < hold < min(widths["high"]):
        raise SimulationError(f"{corner.name} {cell.name}: the hold limit {1000 * hold:.1f} ps lies outside the high "
                              f"phase of {1000 * min(widths['high']):.1f} ps, so the input contract does not cover it")
    return widths


# Leakage and capacitance

def leakage_deck(cell, corner, netlist):
    """A deck that reaches each held state by a transient from precharge and reads the supply and input currents
    at its end. The data levels are set from the start, and the clock rises where the state has it high."""
    clock = cell.clock.lower()
    names = leakage_names(cell)
    lines = deck(cell, corner, netlist, "leakage", {}, [pin.name for pin in cell.inputs], cell.loads[0])
    stop = end(START + cell.hold_time)
    edge = ramp(cell.capacitance_slew)
    keys = []
    for number, state in enumerate(cell.leakage_states()):
        key = f"s{number}"
        for pin in cell.data:
            level = corner.vdd * state[pin.name]
            lines.append(f"alter @vin_{pin.name.lower()}[pwl] = [ {points((0, level), (stop + 1, level))} ]")
        level = corner.vdd * state[cell.clock]
        lines += [f"alter @vin_{clock}[pwl] = [ {points((0, 0), (START, 0), (START + edge, level), (stop + 1, level))} ]",
                  f"tran {seconds(stop / 100)} {seconds(stop)}",
                  f"meas tran supply find i(vvdd) at={seconds(stop - GAP)}",
                  f"meas tran out find v({cell.output.name.lower()}) at={seconds(stop - GAP)}"]
        lines += [f"meas tran in_{pin.name.lower()} find i(vin_{pin.name.lower()}) at={seconds(stop - GAP)}"
                  for pin in cell.inputs]
        lines += echo(key, names) + ["destroy all"]
        keys.append(key)
    return finish(lines), keys


def leakage_names(cell):
    return ("supply", "out") + tuple(f"in_{pin.name.lower()}" for pin in cell.inputs)


def leakage_figures(cell, corner, values):
    """{when: pW} of every held state, after checking that the output holds the level of its function."""
    figures = {}
    for number, state in enumerate(cell.leakage_states()):
        point = entry(values, f"s{number}", leakage_names(cell), f"{corner.name} {cell.name} leakage")
        wanted = corner.vdd * evaluate(cell.output.function, state)
        if abs(point["out"] - wanted) > 0.1 * corner.vdd:
            raise SimulationError(f"{corner.name} {cell.name} state {condition(state)}: {cell.output.name} is at "
                                  f"{point['out']:.4g} V, not {wanted:g} V")
        drawn = corner.vdd * point["supply"] + sum(corner.vdd * state[pin.name] * point[f"in_{pin.name.lower()}"]
                                                   for pin in cell.inputs)
        figures[condition(state)] = -drawn * 1e12
    return figures


def capacitance_window(cell):
    """(fall start, stop) in ns of a capacitance run."""
    window = cell.window(cell.capacitance_slew, cell.loads[0])
    return START + window, end(START + 2 * window)


def capacitance_deck(cell, corner, netlist):
    """A deck that pulses each input high and low at the capacitance slew, every other input low, and integrates
    the current of its source over each edge."""
    vdd = corner.vdd
    falls, stop = capacitance_window(cell)
    edge = ramp(cell.capacitance_slew)
    lines = deck(cell, corner, netlist, "capacitance", {}, [pin.name for pin in cell.inputs], cell.loads[0])
    keys = []
    for pin in cell.inputs:
        name = pin.name.lower()
        wave = points((0, 0), (START, 0), (START + edge, vdd), (falls, vdd), (falls + edge, 0), (stop + 1, 0))
        lines += [f"alter @vin_{name}[pwl] = [ {wave} ]",
                  f"tran {seconds(stop / 100)} {seconds(stop)}",
                  f"meas tran rise_charge integ i(vin_{name}) from={seconds(START)} to={seconds(falls)}",
                  f"meas tran rise_current find i(vin_{name}) at={seconds(falls - GAP)}",
                  f"meas tran fall_charge integ i(vin_{name}) from={seconds(falls)} to={seconds(stop)}",
                  f"meas tran fall_current find i(vin_{name}) at={seconds(stop - GAP)}"]
        lines += echo(pin.name, CAPACITANCE_VALUES) + ["destroy all", f"alter @vin_{name}[pwl] = [ 0 0 1 0 ]"]
        keys.append(pin.name)
    return finish(lines), keys


def capacitance_figures(cell, corner, values):
    """{pin: {'rise': pF, 'fall': pF}}, the charge of each edge over the swing, less the standing current."""
    falls, stop = capacitance_window(cell)
    figures = {}
    for pin in cell.inputs:
        point = entry(values, pin.name, CAPACITANCE_VALUES, f"{corner.name} {cell.name} capacitance")
        figures[pin.name] = {}
        for edge, window in (("rise", falls - START), ("fall", stop - falls)):
            charge = abs(point[f"{edge}_charge"] - point[f"{edge}_current"] * window * 1e-9)
            figures[pin.name][edge] = charge / corner.vdd * 1e12
    return figures


# Whole cell

def cell_figures(cell, corner, found, area):
    """(CellFigures, the measured limits for benches) of one corner, from {job name: figures}."""
    clock, out = cell.clock, cell.output.name
    data = [pin.name for pin in cell.data]
    missing = [name for name in [f"{clock}_{out}_{side}" for side in sides(cell)] + [f"{pin}_{out}_rise" for pin in data]
               + [f"setup_rise_{pin}" for pin in data] + ["setup_fall", "hold", "low_width", "leakage", "capacitance"]
               if name not in found]
    if missing:
        raise SimulationError(f"{corner.name} {cell.name}: no figures from {', '.join(missing)}")
    clock_arc, slowest, high = clock_tables(cell, corner, {side: found[f"{clock}_{out}_{side}"] for side in sides(cell)})
    tables = {(f"{clock}_{out}", edge): clock_arc[edge] for edge in ("rise", "fall")}
    tables |= {(f"{pin}_{out}", "rise"): found[f"{pin}_{out}_rise"] for pin in data}

    # take setup from the searches and hold from the contract
    low = {slew: found["low_width"][f"p{j}"] for j, slew in enumerate(cell.clock_slews)}
    hold = found["hold"]["hold"]
    widths = pulse_widths(cell, corner, high, low, hold)
    fall = constraint_rows(cell, found["setup_fall"])
    zeros = [[0.0] * len(cell.clock_slews) for _ in cell.constrained_slews]

    # A same-edge launch meets setup_rising and hold_falling in static timing, so a hold against the rising clock,
    # as long as the shortest legal high phase, is what reports it
    held = [list(widths["high"]) for _ in cell.constrained_slews]
    constraints = {}
    for pin in data:
        constraints[pin, "setup_rising"] = {"rise": constraint_rows(cell, found[f"setup_rise_{pin}"]), "fall": fall}
        constraints[pin, "hold_falling"] = {"rise": zeros, "fall": zeros}
        constraints[pin, "hold_rising"] = {"rise": held, "fall": held}
    figures = CellFigures(cell, area, found["leakage"], found["capacitance"], tables, constraints, {clock: widths})

    # keep the limits themselves, in ns from the clock at 50%
    record = {"cell": cell.name, "corner": corner.name, "unit": "ns", "margin": cell.margin, "slowest_input": slowest,
              "hold_limit": hold, "hold_input": slowest, "low_limits": {f"{slew:g}": value for slew, value in low.items()},
              "high_limits": {f"{slew:g}": value for slew, value in high.items()},
              "min_pulse_width_high": dict(zip(map("{:g}".format, cell.clock_slews), widths["high"])),
              "min_pulse_width_low": dict(zip(map("{:g}".format, cell.clock_slews), widths["low"])),
              "setup_fall_limits": grid_record(cell, found["setup_fall"]),
              "setup_rise_limits": {pin: grid_record(cell, found[f"setup_rise_{pin}"]) for pin in data}}
    return figures, record


def grid_record(cell, found):
    """{data slew: {clock slew: limit}} of one search table."""
    return {f"{slew:g}": {f"{clock:g}": found[f"p{i}_{j}"] for j, clock in enumerate(cell.clock_slews)}
            for i, slew in enumerate(cell.constrained_slews)}
