"""Domino gates against the kit's static OR8"""

import argparse
import concurrent.futures
import dataclasses
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

# Modules, not names, are imported from char, so that char.domino_sheet can import this module in turn
from char import datasheet, domino_sheet, kit_pair, liberty, ngspice, reject  # noqa: E402
from char.cells import CELLS, CellError, Domino  # noqa: E402
from char.corners import CORNERS  # noqa: E402
from char.liberty import LibertyError  # noqa: E402

OWN_CELLS = ["npg_or8_1", "fk_or8_1"]
SLEW = 0.08  # ns, as in the datasheet's tables
LOADS = (0.005, 0.1)  # pF, a light load and the max_capacitance of Z
PICK_CORNER, PICK_LOAD = "tt", LOADS[-1]
DURATIONS = (300, 500)  # ps, the noise pulses of the reject row
REJECT_LEVEL = 0.1  # of VDD, the reject row's criterion
SWEEP_STEP = 0.001  # V
INPUTS = 8
COUNTS = {1: "one", 2: "two", 3: "three", 4: "four"}
KIT_NETLIST = Path("spice", "sg13g2_stdcell.spice")
PAGE = ROOT / "study" / "kit_comparison.md"
WORK = ROOT / "build" / "study" / "kit_comparison"
OWN_LIBS = [ROOT / "lib" / f"feedforward_domino_{corner}.lib" for corner in CORNERS]
REJECT_FIGURES = ROOT / "build" / "reject"  # CORNER/NAME.reject.json of char/reject.py

# First and second stage of each NOR and NAND family, the first stage in one drive strength
FAMILIES = ((("nor4", "nor4"), "nand2"), (("nor2",) * 4, "nand4"), (("nor3", "nor3", "nor2"), "nand3"))


class StudyError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Gate:
    """A static OR8 of two stages. First-stage cell k drives input k of the second stage, in pin order."""

    first: tuple
    second: str

    @property
    def cells(self):
        return list(self.first) + [self.second]

    @property
    def name(self):
        kinds = {}
        for cell in self.first:
            kinds[cell] = kinds.get(cell, 0) + 1
        return " and ".join(f"{COUNTS[count]} {cell}" for cell, count in kinds.items()) + f" into {self.second}"


PAIR = Gate((kit_pair.FIRST, kit_pair.FIRST), kit_pair.SECOND)


@dataclasses.dataclass(frozen=True)
class Route:
    """The slowest rising path of a static gate at one point."""

    delay: float  # ns
    first: str
    first_pin: str
    second_pin: str
    between: float  # pF, the second stage's input on the path


# Liberty of the kit

def input_pins(library, cell):
    pins = [pin.names[0] for pin in library.one("cell", cell).all("pin") if pin.attributes.get("direction") == "input"]
    if not pins:
        raise LibertyError(f"{cell} has no input pins")
    return pins


def output_pin(library, cell):
    pins = [pin.names[0] for pin in library.one("cell", cell).all("pin") if pin.attributes.get("direction") == "output"]
    if len(pins) != 1:
        raise LibertyError(f"{cell} has {len(pins)} output pins")
    return pins[0]


def arc(library, cell, related, owner="timing"):
    found = [group for group in library.one("cell", cell).one("pin", output_pin(library, cell)).all(owner)
             if group.attributes.get("related_pin") == related]
    if len(found) != 1:
        raise LibertyError(f"{cell} has {len(found)} {owner} groups from {related}")
    return found[0]


def output_edge(library, cell, related, edge):
    """The output edge that an input edge makes, from the arc's timing_sense."""
    sense = arc(library, cell, related).attributes.get("timing_sense")
    if sense == "positive_unate":
        return edge
    if sense == "negative_unate":
        return "fall" if edge == "rise" else "rise"
    raise LibertyError(f"{cell} {related} has timing_sense {sense}, and a static OR8 needs unate stages")


def read(library, cell, related, kind, slew, load):
    """A table of an arc read at (slew, load); a slew below the first index point is read at that point."""
    group = arc(library, cell, related, "internal_power" if kind.endswith("_power") else "timing")
    slews, loads, rows = liberty.table(library, group.one(kind))
    return datasheet.interpolate(slews, loads, rows, max(slew, slews[0]), load)


def wiring(library, gate):
    """(first cell, its input pins, the second stage's pin it drives, that pin's capacitance) for each first cell."""
    pins = input_pins(library, gate.second)
    if len(pins) != len(gate.first):
        raise LibertyError(f"{gate.second} has {len(pins)} inputs for {len(gate.first)} first-stage cells")
    found = [(cell, input_pins(library, cell), pin, kit_pair.pin_capacitance(library, gate.second, pin))
             for cell, pin in zip(gate.first, pins)]
    if sum(len(first_pins) for _, first_pins, _, _ in found) != INPUTS:
        raise LibertyError(f"{gate.name} does not have {INPUTS} inputs")
    return found


def slowest_path(library, gate, slew, load):
    """The slowest path from a rising input to a rising output, each stage loaded by the next."""
    paths = []
    for cell, first_pins, second_pin, between in wiring(library, gate):
        for first_pin in first_pins:
            middle = output_edge(library, cell, first_pin, "rise")
            if output_edge(library, gate.second, second_pin, middle) != "rise":
                raise LibertyError(f"{gate.name} does not rise when {cell} {first_pin} rises")
            first = read(library, cell, first_pin, f"cell_{middle}", slew, between)
            handed = read(library, cell, first_pin, f"{middle}_transition", slew, between)
            second = read(library, gate.second, second_pin, "cell_rise", handed, load)
            paths.append(Route(first + second, cell, first_pin, second_pin, between))
    return max(paths, key=lambda path: path.delay)


def path_energy(library, gate, path, slew, load):
    """Internal energy of one rising and one falling input along a path, without the energy that charges the load."""
    total = 0.0
    for edge in ("rise", "fall"):
        middle = output_edge(library, path.first, path.first_pin, edge)
        handed = read(library, path.first, path.first_pin, f"{middle}_transition", slew, path.between)
        total += read(library, path.first, path.first_pin, f"{middle}_power", slew, path.between)
        last = output_edge(library, gate.second, path.second_pin, middle)
        total += read(library, gate.second, path.second_pin, f"{last}_power", handed, load)
    return total


def candidates(library):
    """Every NOR and NAND OR8 of FAMILIES in the drive strengths that the library holds."""
    names = {group.names[0] for group in library.all("cell") if group.names}

    def drives(kind):
        return sorted(name.rsplit("_", 1)[1] for name in names if name.rsplit("_", 1)[0] == f"sg13g2_{kind}")

    found = []
    for first, second in FAMILIES:
        common = sorted(set.intersection(*(set(drives(kind)) for kind in first)))
        for drive in common:
            for last in drives(second):
                found.append(Gate(tuple(f"sg13g2_{kind}_{drive}" for kind in first), f"sg13g2_{second}_{last}"))
    if not found:
        raise LibertyError("the kit's Liberty holds no NOR and NAND cells of the candidate families")
    return found


def gate_figures(library, gate):
    """Delay, path, area, leakage, input capacitance and energy per evaluation of a static gate at one corner."""
    cells = [library.one("cell", name) for name in gate.cells]
    found = {"area": sum(datasheet.number(cell, "area") for cell in cells),
             "leakage": sum(datasheet.number(cell, "cell_leakage_power") for cell in cells),
             "capacitance": max(kit_pair.pin_capacitance(library, name, pin)
                                for name in set(gate.first) for pin in input_pins(library, name))}
    for load in LOADS:
        found["path", load] = slowest_path(library, gate, SLEW, load)
        found["delay", load] = found["path", load].delay
    found["cycle_energy"] = path_energy(library, gate, found["path", LOADS[0]], SLEW, LOADS[0])
    return found


def fastest(delays, areas):
    """The gate with the least delay; a tie goes to the smaller area, then to the first name."""
    if not delays or set(delays) != set(areas):
        raise StudyError("no candidates to pick from, or candidates without an area")
    for name, delay in delays.items():
        if not (isinstance(delay, float) and math.isfinite(delay)):
            raise StudyError(f"{name} has no delay ({delay})")
    return min(sorted(delays), key=lambda name: (delays[name], areas[name]))


# Liberty of the own cells

def own_figures(library, name):
    """CLK to Z, area, leakage, input capacitance and energy per evaluation of a domino gate at one corner."""
    cell = library.one("cell", name)
    clock = domino_sheet.timing(cell, "Z", "CLK", "combinational")
    inputs = [pin for pin in cell.all("pin") if pin.attributes.get("direction") == "input" and pin.names[0] != "CLK"]
    if len(inputs) != INPUTS:
        raise LibertyError(f"{name} has {len(inputs)} data inputs, not {INPUTS}")
    found = {"area": datasheet.number(cell, "area"), "leakage": datasheet.number(cell, "cell_leakage_power"),
             "capacitance": max(datasheet.number(pin, "capacitance") for pin in inputs),
             "clock_capacitance": datasheet.number(cell.one("pin", "CLK"), "capacitance"),
             "cycle_energy": sum(domino_sheet.energy(library, cell, edge, SLEW, LOADS[0]) for edge in ("rise", "fall"))}
    for load in LOADS:
        found["delay", load] = domino_sheet.table_entry(library, clock, "cell_rise", SLEW, load)
    return found


def compare(own_files, kit_files, cells=OWN_CELLS):
    """Figures of the own cells, the kit pair and every candidate at every corner, and the picked candidate."""
    own = {name: {corner: own_figures(library, name) for corner, (_, library) in own_files.items()} for name in cells}
    if PICK_CORNER not in kit_files:
        raise StudyError(f"no {PICK_CORNER} Liberty of the kit, where the fastest candidate is picked")
    gates = candidates(kit_files[PICK_CORNER][1])
    kit = {gate: {corner: gate_figures(library, gate) for corner, (_, library) in kit_files.items()}
           for gate in [PAIR] + gates}
    pick = {gate.name: gate for gate in gates}[fastest(
        {gate.name: kit[gate][PICK_CORNER]["delay", PICK_LOAD] for gate in gates},
        {gate.name: kit[gate][PICK_CORNER]["area"] for gate in gates})]
    print(f"kit_comparison: fastest candidate {pick.name}")
    return {"own": own, "kit": kit, "candidates": gates, "pick": pick, "corners": list(own_files),
            "libraries": {corner: library for corner, (_, library) in kit_files.items()},
            "sources": {"own": {corner: path for corner, (path, _) in own_files.items()},
                        "kit": {corner: path for corner, (path, _) in kit_files.items()}}}


# Noise

def read_limits(names, folder, cells_folder, corners):
    """({name: {corner: {duration ps: (stated mV, limit mV)}}}, {name: margin mV}) from each cell's reject.toml and
    the figures that char/reject.py wrote under folder, read as the datasheet reads them."""
    if {round(duration * 1e3) for duration in reject.DURATIONS} != set(DURATIONS):
        raise StudyError(f"char/reject.py measures other durations than {', '.join(map(str, DURATIONS))} ps")
    found, margins = {}, {}
    for name in names:
        cell = CELLS.get(name)
        if not isinstance(cell, Domino):
            raise StudyError(f"{name} is no domino gate of cells/")
        try:
            figures, margin = domino_sheet.read_noise(cell, folder, corners, cells_folder)
        except (CellError, reject.RejectError) as error:
            raise StudyError(str(error)) from None
        found[name] = {corner: {round(duration * 1e3): (stated * 1e3, limit * 1e3)
                                for duration, (stated, limit, _) in durations.items()}
                       for corner, durations in figures.items()}
        margins[name] = round(margin * 1e3, 6)
    return found, margins


def leaders(values, highest=True):
    """The names that share the highest value, or the least, in the order given."""
    if not values:
        raise StudyError("no figures to rank")
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise StudyError(f"{name} has no figure to rank ({value!r})")
    best = max(values.values()) if highest else min(values.values())
    return [name for name, value in values.items() if value == best]


def leader_text(leading, names):
    return "equal" if len(leading) == len(names) else datasheet.listing(leading)


def ranking(what, word, points, names):
    """One sentence that counts, over points (each the list of names that lead it), where each name leads alone."""
    total = len(points)
    alone = {name: sum(1 for leading in points if leading == [name]) for name in names}
    tied = sum(1 for leading in points if len(leading) > 1)
    for name, count in alone.items():
        if count == total:
            return f"The {what} is {word} for {name} at every corner and duration."
    if tied == total:
        return f"The {what} is the same for {datasheet.listing(names)} at every corner and duration."
    parts = [f"for {name} at {count}" for name, count in alone.items() if count]
    tail = f", and the same for {'both' if len(names) == 2 else 'more than one gate'} at {tied}" if tied else ""
    return f"Of the {total} pairs of corner and duration, the {what} is {word} {datasheet.listing(parts)}{tail}."


def check_curve(curve):
    if len(curve) < 3:
        raise StudyError(f"a transfer curve of {len(curve)} points")
    levels = [level for level, _ in curve]
    if any(after <= before for before, after in zip(levels, levels[1:])):
        raise StudyError("the input levels of the transfer curve are not rising")
    if not all(math.isfinite(value) for point in curve for value in point):
        raise StudyError("the transfer curve holds a value that is not finite")


def unity_gain(curve, sign=1):
    """The lowest input level at which the slope of the curve reaches sign * 1.

    Each slope belongs to the middle of its step, and the level is interpolated between two middles."""
    check_curve(curve)
    slopes = [((before[0] + after[0]) / 2, sign * (after[1] - before[1]) / (after[0] - before[0]))
              for before, after in zip(curve, curve[1:])]
    if slopes[0][1] >= 1:
        raise StudyError(f"the transfer curve starts at a slope of {sign * slopes[0][1]:.3g}")
    for (level, slope), (next_level, next_slope) in zip(slopes, slopes[1:]):
        if slope < 1 <= next_slope:
            return level + (next_level - level) * (1 - slope) / (next_slope - slope)
    raise StudyError(f"the transfer curve never reaches a slope of {sign:+d}")


def crossing(curve, output):
    """The lowest input level at which a rising output reaches the given level."""
    check_curve(curve)
    if curve[0][1] >= output:
        raise StudyError(f"the output starts at {curve[0][1]:.4g} V, already at {output:.4g} V")
    for (level, value), (next_level, next_value) in zip(curve, curve[1:]):
        if value < output <= next_value:
            return level + (next_level - level) * (output - value) / (next_value - value)
    raise StudyError(f"the output never reaches {output:.4g} V")


def margins(curve, vdd):
    """V_OL, V_IL, NM_L and the input level at which the output reaches REJECT_LEVEL of VDD, in V."""
    check_curve(curve)
    if abs(curve[0][0]) > 1e-9:
        raise StudyError(f"the sweep starts at {curve[0][0]:g} V, not at 0 V")
    if curve[-1][1] < 0.9 * vdd:
        raise StudyError(f"the output ends at {curve[-1][1]:.4g} V, below 90% of VDD")
    low, knee = curve[0][1], unity_gain(curve)
    return {"vol": low, "vil": knee, "nml": knee - low, "reject": crossing(curve, REJECT_LEVEL * vdd)}


def instances(library, gate, index, netlist):
    """Subcircuit calls of one gate with all its inputs on node in and its output on x<index>."""
    lines = [f"* {gate.name}"]
    nodes = [f"m{index}_{position}" for position in range(len(gate.first))]
    for position, cell in enumerate(gate.first):
        connected = {pin: "in" for pin in input_pins(library, cell)} | {output_pin(library, cell): nodes[position]}
        lines.append(call(f"x{index}_{position}", cell, connected, netlist))
    connected = dict(zip(input_pins(library, gate.second), nodes)) | {output_pin(library, gate.second): f"x{index}"}
    lines.append(call(f"x{index}_out", gate.second, connected, netlist))
    return lines


def call(name, cell, connected, netlist):
    nodes = connected | {"VDD": "vdd", "VSS": "vss"}
    ports = ngspice.subckt_ports(netlist, cell)
    if set(ports) != set(nodes):
        raise StudyError(f"{cell} has ports {' '.join(ports)} in the kit's netlist, and Liberty pins "
                         f"{' '.join(sorted(connected))}")
    return f"{name} {' '.join(nodes[port] for port in ports)} {cell}"


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StudyError("PDK_ROOT is not set, so the kit's Liberty and netlist cannot be found")
    return Path(root)


def sweep_deck(library, gates, corner):
    """A DC sweep of one input level on all eight inputs of every gate, written to curves.txt."""
    corner = CORNERS[corner]
    netlist = kit_root() / datasheet.KIT_FOLDER / KIT_NETLIST
    lines = [f"* static OR8 transfer curves at {corner.name}", f".lib cornerMOSlv.lib {corner.models}",
             f'.include "{netlist}"', f".temp {corner.temp:g}", f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0",
             "vin in 0 0"]
    for index, gate in enumerate(gates):
        lines += instances(library, gate, index, netlist)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"dc vin 0 {corner.vdd:g} {SWEEP_STEP:g}",
              "wrdata curves.txt " + " ".join(f"v(x{index})" for index in range(len(gates))),
              'echo "@done"', "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_curves(text, count):
    """[curve of each gate] from the text of wrdata with one scale column."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows or len(rows[0]) != count + 1:
        raise StudyError(f"the sweep output has no header of {count + 1} columns")
    curves = [[] for _ in range(count)]
    for row in rows[1:]:
        if len(row) != count + 1:
            raise StudyError(f"cannot read the sweep line {' '.join(row)!r}")
        try:
            level, *outputs = map(float, row)
        except ValueError:
            raise StudyError(f"cannot read the sweep line {' '.join(row)!r}") from None
        for curve, output in zip(curves, outputs):
            curve.append((level, output))
    for curve in curves:
        check_curve(curve)
    return curves


def sweep(library, gates, corner, folder):
    """{gate: margins} from one ngspice run at a corner."""
    print(f"kit_comparison: DC sweep at {corner}", flush=True)
    text, _ = ngspice.run(sweep_deck(library, gates, corner), folder)
    for line in text.splitlines():
        if ngspice.FATAL.search(line):
            raise StudyError(f"ngspice at {corner} reported: {line.strip()}")
    if "@done" not in text.split():
        raise StudyError(f"the sweep at {corner} did not reach its end; see {folder / 'ngspice.log'}")
    output = Path(folder, "curves.txt")
    if not output.is_file():
        raise StudyError(f"the sweep at {corner} wrote no curves")
    curves = read_curves(output.read_text(), len(gates))
    vdd = CORNERS[corner].vdd
    if abs(curves[0][-1][0] - vdd) > SWEEP_STEP / 2:
        raise StudyError(f"the sweep at {corner} ends at {curves[0][-1][0]:g} V, not at {vdd:g} V")
    return {gate: margins(curve, vdd) for gate, curve in zip(gates, curves)}


def noise(comparison, work):
    """{corner: {gate: margins}} of the kit pair and the picked candidate, three runs at a time."""
    gates = [PAIR, comparison["pick"]]
    libraries = comparison["libraries"]
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        runs = {corner: pool.submit(sweep, library, gates, corner, Path(work, corner))
                for corner, library in libraries.items()}
        return {corner: run.result() for corner, run in runs.items()}


# Page

def millivolts(value):
    return f"{value * 1000:.0f} mV"


def comparison_lines(comparison):
    """The delay table and the table of the other figures, for this page and for the datasheet."""
    own, kit, pick = comparison["own"], comparison["kit"], comparison["pick"]
    gates = [PAIR, pick]
    heads = ["corner", "load"] + [f"{name}, CLK to Z" for name in own] + [f"{gate.name}, A to X" for gate in gates]
    rows = []
    for corner in comparison["corners"]:
        for load in LOADS:
            rows.append([corner, f"{load * 1000:g} fF"]
                        + [datasheet.picoseconds(own[name][corner]["delay", load]) for name in own]
                        + [datasheet.picoseconds(kit[gate][corner]["delay", load]) for gate in gates])
    lines = datasheet.table_lines(heads, rows) + [""]

    # area, capacitance, energy and leakage
    def cells(key, text, corner="tt"):
        return [text(own[name][corner][key]) for name in own] + [text(kit[gate][corner][key]) for gate in gates]

    rows = [["area"] + cells("area", lambda value: f"{value:.2f} um2"),
            ["input capacitance, largest (tt)"] + cells("capacitance", datasheet.femtofarads),
            ["CLK capacitance (tt)"] + [datasheet.femtofarads(own[name]["tt"]["clock_capacitance"]) for name in own]
            + ["-"] * len(gates)]
    corners = comparison["corners"]
    rows += [[f"energy per evaluation ({corner})"] + cells("cycle_energy", lambda value: f"{value * 1000:.1f} fJ", corner)
             for corner in corners]
    rows += [[f"leakage ({corner})"] + cells("leakage", lambda value: f"{value:.0f} pW", corner) for corner in corners]
    lines += datasheet.table_lines(["figure"] + list(own) + [gate.name for gate in gates], rows)
    return lines


def candidate_lines(comparison):
    kit, pick = comparison["kit"], comparison["pick"]
    heads = ["candidate", "area"] + [f"{corner}, {load * 1000:g} fF" for corner in comparison["corners"] for load in LOADS]
    rows = []
    for gate in comparison["candidates"]:
        rows.append([gate.name + " (picked)" * (gate == pick), f"{kit[gate]['tt']['area']:.2f} um2"]
                    + [datasheet.picoseconds(kit[gate][corner]["delay", load])
                       for corner in comparison["corners"] for load in LOADS])
    lines = datasheet.table_lines(heads, rows) + [""]

    # say where another candidate beats the pick
    beaten = []
    for corner in comparison["corners"]:
        for load in LOADS:
            best = min(comparison["candidates"], key=lambda gate: kit[gate][corner]["delay", load])
            if kit[best][corner]["delay", load] < kit[pick][corner]["delay", load]:
                beaten.append(f"{best.name} at {corner} into {load * 1000:g} fF")
    path = kit[pick][PICK_CORNER]["path", PICK_LOAD]
    lines.append(f"The slowest path of {pick.name} at {PICK_CORNER} into {PICK_LOAD * 1000:g} fF runs from pin "
                 f"{path.first_pin} of {path.first} into pin {path.second_pin} of {pick.second}. "
                 + (f"Another candidate is faster than the picked one at these points: {', '.join(beaten)}."
                    if beaten else "No other candidate is faster at any corner or load of the table."))
    return lines


def side_lines(comparison, margins, limits):
    """The domino gates side by side: stated amplitude and measured limit at each corner and duration, and the
    worst CLK-to-Z at the pick corner, each with the gate that leads it."""
    own = list(comparison["own"])
    word = "higher" if len(own) == 2 else "highest"
    heads = ["corner", "noise"] + [f"{name}, {kind}" for name in own for kind in ("stated", "measured limit")]
    heads += [f"{word} limit"]
    rows, stated_points, limit_points = [], [], []
    for corner in comparison["corners"]:
        for duration in DURATIONS:
            stated = {name: round(limits[name][corner][duration][0]) for name in own}
            measured = {name: round(limits[name][corner][duration][1], 1) for name in own}
            stated_points.append(leaders(stated))
            limit_points.append(leaders(measured))
            rows.append([corner, f"{duration} ps"]
                        + [text for name in own for text in (f"{stated[name]:.0f} mV", f"{measured[name]:.1f} mV")]
                        + [leader_text(limit_points[-1], own)])
    loads = sorted({CELLS[name].loads[0] for name in own})
    load = f"{loads[0] * 1e3:g} fF" if len(loads) == 1 else "the smallest load of the gate's tables"
    lines = ["### The domino gates side by side", "",
             "The stated amplitude is that of the gate's reject.toml, and the measured limit is the highest amplitude "
             f"that char/reject.py found to keep Z below {REJECT_LEVEL * 100:g}% of VDD at every start, on the "
             f"gate's extracted netlist, with a {reject.CLK_RAMP * 0.6 * 1e3:g} ps CLK slew and {load} on Z.", ""]
    lines += datasheet.table_lines(heads, rows) + [""]
    distinct = {margins[name] for name in own}
    if len(own) > 1 and len(distinct) == 1:
        lines.append(f"The reject.toml of each gate gives a margin of {distinct.pop():g} mV.")
    else:
        lines.append(" ".join(f"The reject.toml of {name} gives a margin of {margins[name]:g} mV." for name in own))
    lines += ["", ranking("measured limit", word, limit_points, own) + " "
              + ranking("stated amplitude", word, stated_points, own), ""]

    # the worst CLK-to-Z, the slowest input high alone into the max_capacitance of Z
    delays = {name: round(comparison["own"][name][PICK_CORNER]["delay", PICK_LOAD] * 1e3, 1) for name in own}
    lines += datasheet.table_lines(["figure"] + own, [[f"CLK to Z at {PICK_CORNER}, {PICK_LOAD * 1000:g} fF"]
                                                      + [f"{delays[name]:.1f} ps" for name in own]]) + [""]
    fastest_names = leaders(delays, highest=False)
    sentence = (f"The worst CLK-to-Z delay at {PICK_CORNER} is that of the slowest input high alone into "
                f"{PICK_LOAD * 1000:g} fF, as in the delay table above. ")
    if len(fastest_names) == len(own):
        sentence += f"It is the same for {datasheet.listing(own)}."
    else:
        best = delays[fastest_names[0]]
        gaps = [f"{name} by {delays[name] - best:.1f} ps ({(delays[name] - best) / delays[name]:.1%})"
                for name in own if name not in fastest_names]
        sentence += (f"{datasheet.listing(fastest_names)} {'is' if len(fastest_names) == 1 else 'are'} faster than "
                     f"{datasheet.listing(gaps)}.")
    return lines + [sentence]


def noise_lines(comparison, margins, static, limits):
    pick = comparison["pick"]
    lines = [f"The reject row of the specification requires that a noise pulse of the stated amplitude on all inputs "
             f"tied, {' or '.join(f'{duration} ps' for duration in DURATIONS)} long, keeps Z below "
             f"{REJECT_LEVEL * 100:g}% of VDD for every start time.", ""]
    lines += side_lines(comparison, margins, limits) + ["", "### The static gates", ""]
    lines += ["The static gates have no pulse row. Their DC margin below comes from one transfer curve each, with "
              f"all eight inputs tied to one level that is swept from 0 V to VDD in {SWEEP_STEP * 1000:g} mV steps. "
              "V_OL is X with every input at 0 V, V_IL is the lowest input level at which the slope of X reaches +1, "
              f"and NM_L = V_IL - V_OL. The last column is the input level at which X reaches "
              f"{REJECT_LEVEL * 100:g}% of VDD, the criterion of the reject row. Both levels are interpolated between "
              "the points of the sweep and are good to about one step.", ""]
    rows = []
    for corner in comparison["corners"]:
        for gate in (PAIR, pick):
            found = static[corner][gate]
            rows.append([corner, gate.name, millivolts(found["vol"]), millivolts(found["vil"]), millivolts(found["nml"]),
                         millivolts(found["reject"])])
    lines += datasheet.table_lines(["corner", "gate", "V_OL", "V_IL", "NM_L", f"X at {REJECT_LEVEL * 100:g}% of VDD"],
                                   rows) + [""]
    lines.append("Note that a DC margin is a level that a gate tolerates for good, while a stated amplitude is the "
                 "height of a pulse of one duration, so the two are different measures and do not compare directly.")
    return lines


def shown(path):
    """A path inside the project as relative to its root, and any other whole."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def source_lines(comparison, cells_folder, reject_folder):
    own, sources = comparison["own"], comparison["sources"]
    rows = []
    for corner in comparison["corners"]:
        condition = CORNERS[corner]
        rows.append([corner, shown(sources["own"][corner]), f"the kit's {sources['kit'][corner].name}",
                     f"{condition.models}, {condition.vdd:.2f} V, {condition.temp:g} C"])
    lines = datasheet.table_lines(["corner", "Liberty of " + ", ".join(own), "Liberty of the static gates",
                                   "ngspice DC sweep"], rows) + [""]
    lines.append("study/kit_comparison.py read every figure of the delay, cost and candidate tables from the Liberty "
                 "of its corner above. It wrote and ran one "
                 f"ngspice DC sweep for each corner, with the models above and the kit's {KIT_NETLIST.name}, for the "
                 f"noise margins of the static gates, and read the stated amplitudes from "
                 + datasheet.listing(shown(Path(cells_folder, name, "reject.toml")) for name in own)
                 + " and the measured limits from "
                 + datasheet.listing(shown(Path(reject_folder, "CORNER", f"{name}.reject.json")) for name in own)
                 + ", which char/reject.py wrote for each corner.")
    return lines


def page(comparison, margins, static, limits, cells_folder, reject_folder):
    own = list(comparison["own"])
    pick = comparison["pick"]
    lines = [f"# {', '.join(own)} against the kit's static OR8", "",
             "This page is generated by study/kit_comparison.py and must not be edited, because the script writes "
             "over it.", "",
             f"{datasheet.listing(own)} {'is a domino OR8' if len(own) == 1 else 'are domino OR8 gates'}, and the "
             f"kit has no OR8 cell. The page sets {datasheet.listing(own)} beside two static OR8 gates built from "
             f"sg13g2_stdcell: {PAIR.name}, which is the reference of the delay rows of the specification, "
             f"and {pick.name}, the fastest of the NOR and NAND gates below. Every input has a slew of "
             f"{SLEW * 1000:g} ps.", "",
             "## Delay and cost", "",
             f"The delay of {datasheet.listing(own)} is CLK to Z (cell_rise of the CLK arc), a table entry of "
             f"{'its' if len(own) == 1 else 'their'} Liberty. The delay of a static gate is its slowest path from a "
             "rising input to a rising X, read from "
             "the kit's tables by bilinear interpolation. Its first stage drives the input capacitance of the second "
             "stage, and hands its output transition on as the second stage's input slew. Only rising outputs are "
             "compared, because Z rises in evaluation, and the falling paths of the static gates are not in the "
             "tables. Area and leakage are the sums over every cell of a gate. The energy per evaluation is the "
             f"internal energy of one CLK rise and fall for {datasheet.listing(own)}, and of one rising and one falling input along the slowest path for "
             f"a static gate, at {LOADS[0] * 1000:g} fF and without the energy that charges the load.", ""]
    lines += comparison_lines(comparison) + [""]
    lines += [f"Note that {datasheet.listing(own)} {'draws its' if len(own) == 1 else 'draw their'} CLK energy in "
              "every cycle, evaluating or not, while a static gate draws energy only when an input moves. CLK "
              "capacitance is measured with every input low, and an evaluating cycle draws more.", "",
              "## NOR and NAND candidates", "",
              "Each candidate is a first stage of NOR cells, all of one drive strength, into one NAND cell, with "
              "first-stage cell k on input k of the NAND in pin order. The candidates are these gates in every drive "
              "strength that the kit's Liberty holds:", ""]
    lines += [f"- {Gate(tuple(f'sg13g2_{kind}' for kind in first), f'sg13g2_{second}').name}"
              for first, second in FAMILIES]
    lines += ["", f"The candidate with the least delay at {PICK_CORNER} into {PICK_LOAD * 1000:g} fF (the "
              "max_capacitance of Z) is picked, and a tie goes to the smaller area.", ""]
    lines += candidate_lines(comparison) + [""]
    lines += ["## Noise", ""]
    lines += noise_lines(comparison, margins, static, limits) + [""]
    lines += ["## Sources", ""]
    lines += source_lines(comparison, cells_folder, reject_folder)
    return "\n".join(lines) + "\n"


# Command

def build(libs, cells_folder, work, cells=OWN_CELLS, reject_folder=REJECT_FIGURES):
    """The text of the page from the given Liberty files, reject files and noise figures, and the kit under
    PDK_ROOT."""
    pdk_root = kit_root()
    limits, margins = read_limits(cells, reject_folder, cells_folder, list(CORNERS))
    own_files = datasheet.own_libraries(libs)
    missing = [corner for corner in CORNERS if corner not in own_files]
    if missing:
        raise StudyError(f"no Liberty of the own cells for {', '.join(missing)}")
    kit_files = datasheet.kit_libraries(pdk_root, own_files)
    comparison = compare(own_files, kit_files, cells)
    static = noise(comparison, work)
    return page(comparison, margins, static, limits, cells_folder, reject_folder)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python study/kit_comparison.py")
    parser.add_argument("--libs", nargs="+", default=[str(path) for path in OWN_LIBS], help="Liberty of every corner")
    parser.add_argument("--cells", default=str(ROOT / "cells"), help="the folder that holds NAME/reject.toml")
    parser.add_argument("--reject", default=str(REJECT_FIGURES), help="folder of CORNER/NAME.reject.json")
    parser.add_argument("--work", default=str(WORK), help="run folder of the ngspice sweeps")
    parser.add_argument("--out", default=str(PAGE))
    options = parser.parse_args(argv)
    try:
        text = build(options.libs, options.cells, options.work, reject_folder=options.reject)
    except (StudyError, LibertyError, ngspice.SimulationError, OSError) as error:
        print(f"kit_comparison: FAILED: {error}", file=sys.stderr)
        return 1
    liberty.save(options.out, text)
    print(f"kit_comparison: wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
