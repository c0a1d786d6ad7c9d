"""Datasheet writer for the domino gates"""

import json
import math
import sys
from pathlib import Path

from . import liberty, prose, reject, waveform
from .cells import CELL_FOLDER, CELLS, CellError, Domino, lef_size
from .corners import CORNERS
from .datasheet import (entry, femtofarads, kit_libraries, listing, number, own_libraries, parser, picoseconds,
                        table_lines, write)
from .liberty import LibertyError
from .ngspice import SimulationError
from .reject import RejectError
from .waveform import WaveformError
from study import kit_comparison as kit_study

SLEW = 0.08  # ns, a slew of every table, for the timing and comparison tables
LOADS = (0.005, 0.1)  # pF, a light load and the max_capacitance of Z
FIGURE = ("tt", 0.3)  # corner and noise duration of the drawn reject case


# Liberty reading

def timing(cell, pin, related, kind):
    found = [group for group in cell.one("pin", pin).all("timing")
             if group.attributes.get("related_pin") == related and group.attributes.get("timing_type") == kind]
    if len(found) != 1:
        raise LibertyError(f"{' '.join(cell.names)} has {len(found)} {kind} groups from {related} to {pin}")
    return found[0]


def table_entry(library, group, kind, first, second):
    slews, loads, rows = liberty.table(library, group.one(kind))
    return entry(slews, loads, rows, first, second)


def width(library, cell, phase, slew):
    """min_pulse_width of CLK at one CLK slew, high (rise_constraint) or low (fall_constraint)."""
    group = timing(cell, "CLK", "CLK", "min_pulse_width").one("rise_constraint" if phase == "high" else "fall_constraint")
    slews = liberty.values(group, "index_1")
    values = liberty.values(group, "values")
    at = [index for index, step in enumerate(slews) if abs(step - slew) < 1e-9]
    if len(values) != len(slews) or not at:
        raise LibertyError(f"min_pulse_width {phase} has no entry at {slew:g} ns")
    return values[at[0]]


def energy(library, cell, edge, slew, load):
    found = [group for group in cell.one("pin", "Z").all("internal_power") if group.attributes.get("related_pin") == "CLK"]
    if len(found) != 1:
        raise LibertyError(f"{' '.join(cell.names)} has {len(found)} internal_power groups from CLK")
    return table_entry(library, found[0], f"{edge}_power", slew, load)


def figures(library, name):
    """Every figure of one domino cell that the datasheet quotes, at one corner."""
    cell = library.one("cell", name)
    clock = timing(cell, "Z", "CLK", "combinational")
    found = {"leakage": number(cell, "cell_leakage_power"), "area": number(cell, "area"),
             "capacitance": {pin.names[0]: number(pin, "capacitance") for pin in cell.all("pin")
                             if pin.attributes.get("direction") == "input"}}
    for load in LOADS:
        found["evaluate", load] = table_entry(library, clock, "cell_rise", SLEW, load)
        found["precharge", load] = table_entry(library, clock, "cell_fall", SLEW, load)
        found["data", load] = max(table_entry(library, timing(cell, "Z", f"A{index}", "combinational_rise"), "cell_rise",
                                              SLEW, load) for index in range(8))
    setup = timing(cell, "A0", "CLK", "setup_rising")
    found["setup_rise"] = max(table_entry(library, timing(cell, f"A{index}", "CLK", "setup_rising"), "rise_constraint",
                                          SLEW, SLEW) for index in range(8))
    found["setup_fall"] = table_entry(library, setup, "fall_constraint", SLEW, SLEW)
    found["hold"] = table_entry(library, timing(cell, "A0", "CLK", "hold_falling"), "fall_constraint", SLEW, SLEW)
    found["high"], found["low"] = (width(library, cell, phase, SLEW) for phase in ("high", "low"))
    found["cycle_energy"] = energy(library, cell, "rise", SLEW, LOADS[0]) + energy(library, cell, "fall", SLEW, LOADS[0])
    return found


# Noise rejection

def read_noise(cell, folder, corners, cells_folder=CELL_FOLDER):
    """{corner: {duration ns: (stated V, limit V, worst start ns)}} and the margin in V, from the cell's reject.toml
    and the figures that char/reject.py wrote under folder."""
    found, margin = {}, None
    for corner in corners:
        amplitudes, margin = reject.stated(Path(cells_folder, cell.name, "reject.toml"), corner)
        path = Path(folder, corner, f"{cell.name}.reject.json")
        if not path.is_file():
            raise CellError(f"the noise figures {path} are missing")
        try:
            measured = json.loads(path.read_text())
            found[corner] = {duration: (amplitudes[duration],
                                        float(measured[f"{round(duration * 1e3)}"]["limit_mv"]) * 1e-3,
                                        float(measured[f"{round(duration * 1e3)}"]["worst_start_ps"]) * 1e-3)
                             for duration in reject.DURATIONS}
        except (ValueError, KeyError, TypeError) as error:
            raise CellError(f"cannot read the noise figures {path}: {error}") from None
        for duration, (amplitude, limit, start) in found[corner].items():
            if not (math.isfinite(limit) and math.isfinite(start) and limit > 0):
                raise CellError(f"{path}: the {duration * 1e3:g} ps figures are no limit and start")
    return found, margin


def noise_lines(cell, noise, texts, fields):
    found, margin, figure = noise["figures"], noise["margin"], noise["figure"]
    lines = ["## Noise rejection", "",
             f"A noise pulse on all inputs tied, {' or '.join(f'{duration * 1e3:g} ps' for duration in reject.DURATIONS)} "
             f"wide at half height with {reject.EDGE * 1e3:g} ps edges, leaves Z below {reject.LOW:.0%} of VDD "
             "through the whole evaluation when its amplitude is at most the stated one below, whenever it starts "
             "against CLK. The limit is the highest amplitude that char/reject.py found to do so at every start, "
             f"swept in {reject.STEP * 1e3:g} ps steps from one pulse duration before CLK rises to the end of a "
             f"{reject.HIGH:g} ns evaluation, with a {reject.CLK_RAMP * 0.6 * 1e3:g} ps CLK slew and {cell.loads[0] * 1e3:g} fF on "
             f"Z. The stated amplitude keeps a margin of at least {margin * 1e3:g} mV below that limit. A start is "
             "the time of the pulse's first 50% crossing, measured from CLK's rising 50% crossing, so a negative "
             "start lies before CLK rises.", ""]
    rows = []
    for corner, durations in found.items():
        for duration, (amplitude, limit, start) in durations.items():
            rows.append([corner, f"{duration * 1e3:g} ps", f"{amplitude * 1e3:.0f} mV", f"{limit * 1e3:.1f} mV",
                         f"{start * 1e3:g} ps", f"{(start + duration) * 1e3:g} ps"])
    lines += table_lines(["corner", "noise", "stated amplitude", "measured limit", "worst start",
                          "worst pulse ends"], rows) + [""]
    lines += ["The amplitudes hold at the three corners only. Fast silicon at 125 C rejects less than any of them.", ""]
    lines += [prose.fill(texts, "noise", fields)[0], ""]

    # the drawn run, in the cell's own words between the settings and the source
    corner, duration = FIGURE
    amplitude, _, start = found[corner][duration]
    first = cell.data[0].name
    lines += [f"![One evaluation of {cell.name} at {corner}, then rejected noise]({figure})", "",
              f"The figure shows {listing(texts['traces'])} at {corner} on the extracted netlist, first in an "
              f"evaluation with {first} alone high, then with noise of the stated {amplitude * 1e3:.0f} mV, "
              f"{duration * 1e3:g} ps wide, on every input from the worst start ({start * 1e3:g} ps). "
              + prose.fill(texts, "figure", fields)[0]
              + f" It is drawn by char/domino_sheet.py from one ngspice run of char/waveform.py with "
              f"{waveform.LOAD * 1e15:g} fF on Z.", ""]
    return lines


def draw(cell, netlist, noise, strips, out):
    """Run the drawn case on the extracted netlist and write its SVG beside the datasheet."""
    corner, duration = CORNERS[FIGURE[0]], FIGURE[1]
    amplitude, _, start = noise["figures"][corner.name][duration]
    traces = waveform.run(cell, corner, netlist, amplitude, start, duration, strips,
                          folder=Path("build", "waveform", cell.name))
    noise["drawn"] = waveform.judge(traces, corner.vdd, strips, cell.clock, cell.output.name)
    drawing = waveform.svg(traces, corner.vdd, strips, cell.clock,
                           waveform.describe(cell, corner, netlist, amplitude, start, duration))
    liberty.save(out, drawing)
    print(f"domino_sheet: wrote {out}")


def prose_fields(cell, noise):
    """The figures that a cell's prose may name: its description's times, the latest rise of an input that still
    evaluates (as latest_rise_ps[CORNER]), the drawn case and the drawn run's figures of each node (as NODE[lowest]
    and so on), and the noise figures of every corner (as limit_mv[CORNER][300])."""
    corner, duration = FIGURE
    amplitude, _, start = noise["figures"][corner][duration]
    fields = {"slew_ps": SLEW * 1e3, "data_late": cell.data_late, "contract_setup": cell.contract_setup,
              "latest_rise_ps": {name: value * 1e3 for name, value in noise["latest"].items()},
              "corner": corner, "amplitude_mv": amplitude * 1e3, "duration_ps": duration * 1e3, "start_ps": start * 1e3,
              "stated_mv": {}, "limit_mv": {}, "worst_start_ps": {}}
    for name, durations in noise["figures"].items():
        for key in ("stated_mv", "limit_mv", "worst_start_ps"):
            fields[key][name] = {}
        for length, (stated, limit, worst) in durations.items():
            fields["stated_mv"][name][round(length * 1e3)] = stated * 1e3
            fields["limit_mv"][name][round(length * 1e3)] = limit * 1e3
            fields["worst_start_ps"][name][round(length * 1e3)] = worst * 1e3
    for name, figures in noise.get("drawn", {}).items():
        if name in fields:
            raise CellError(f"the drawn node {name} has the name of a figure of the prose")
        fields[name] = figures
    return fields


# Held states

def limit_records(cell, libs):
    """{corner: (path, record)} of the limits that the characteriser wrote beside each Liberty file."""
    found = {}
    for corner, (path, _) in libs.items():
        record = Path(path).with_name(f"{cell.name}.limits.json")
        if not record.is_file():
            raise CellError(f"the characteriser's limits {record} are missing")
        try:
            found[corner] = (record, json.loads(record.read_text()))
        except ValueError as error:
            raise CellError(f"cannot read {record}: {error}") from None
    return found


def read_low_limits(cell, libs, slew=SLEW):
    """{corner: (measured, stated)} shortest CLK low phase in ns at one CLK slew, from the limits that the
    characteriser wrote beside each Liberty file."""
    found = {}
    for corner, (record, values) in limit_records(cell, libs).items():
        try:
            found[corner] = (float(values["low_limits"][f"{slew:g}"]), float(values["min_pulse_width_low"][f"{slew:g}"]))
        except (ValueError, KeyError, TypeError) as error:
            raise CellError(f"cannot read the low width at {slew:g} ns from {record}: {error}") from None
        if not 0 < found[corner][0] < found[corner][1]:
            raise CellError(f"{record}: the stated low width {found[corner][1]:g} ns does not exceed the measured "
                            f"{found[corner][0]:g} ns")
    return found


def read_latest_rise(cell, libs, slew=SLEW):
    """{corner: ns} latest rise of a data input after CLK, both at 50% and with one slew, that the characteriser's
    rise setup search found to evaluate, the earliest over the inputs."""
    found = {}
    for corner, (record, values) in limit_records(cell, libs).items():
        try:
            latest = {pin.name: float(values["setup_rise_limits"][pin.name][f"{slew:g}"][f"{slew:g}"])
                      for pin in cell.data}
        except (ValueError, KeyError, TypeError) as error:
            raise CellError(f"cannot read the rise setup limits at {slew:g} ns from {record}: {error}") from None
        if not all(math.isfinite(value) and abs(value) <= cell.reach for value in latest.values()):
            raise CellError(f"{record}: a rise setup limit lies beyond the {cell.reach:g} ns that the search reaches")
        found[corner] = min(latest.values())
    return found


def held_lines(low, texts, fields):
    lines = ["## Held states", ""]
    for paragraph in prose.fill(texts, "held", fields):
        lines += [paragraph, ""]
    rows = [[corner, picoseconds(measured), picoseconds(stated)] for corner, (measured, stated) in low.items()]
    return lines + table_lines(["corner", "shortest low phase, measured", "CLK low, Liberty"], rows) + [""]


# Text

def text(cell, size, own, comparison, noise, sources, sizing, texts):
    width_um, height_um = size
    tt = own["tt"]
    fields = prose_fields(cell, noise)
    lines = [f"# {cell.name}", "", "This page is generated by char/domino_sheet.py and must not be edited, because "
             "`make views` writes over it.", "", cell.datasheet[1], ""]
    lines += table_lines(["function", "area", "size"],
                         [["Z = CLK & (A0 \\| ... \\| A7)", f"{width_um * height_um:.2f} um2",
                           f"{width_um:g} um wide, {height_um:g} um high"]]) + [""]

    # pins
    lines += ["## Pins", ""]
    rows = [[f"A{index}", "input", femtofarads(tt["capacitance"][f"A{index}"]), "max_transition 0.4 ns"] for index in range(8)]
    rows += [["CLK", "input, clock", femtofarads(tt["capacitance"]["CLK"]), "max_transition 0.4 ns"],
             ["Z", "output", "-", "max_capacitance 0.1 pF"]]
    lines += table_lines(["pin", "direction", "capacitance (tt)", "limit"], rows) + [""]
    lines += ["CLK capacitance is measured with every input low. An evaluating cycle draws more.", ""]

    # contract
    lines += ["## Input contract", "",
              "An input may change only while CLK is low. It must be set up before CLK rises and must never fall "
              "while CLK is high. With the contract kept, the Verilog model Z = CLK & OR(A) is exact. Liberty gives "
              "each input a setup against CLK rising (separate tables for a rising and a falling input), a hold of "
              "0 ns against CLK falling and a hold against CLK rising as long as the shortest legal high phase, and "
              "CLK a minimum high and low pulse width, so that static timing enforces the contract. Launch the "
              "inputs from registers clocked on the falling edge of CLK.", ""]

    # timing and constraints
    lines += ["## Timing", "", f"Every figure below is an entry of the corner's Liberty tables, at a {SLEW * 1000:g} ps "
              "slew on every input. The CLK delays are taken at the slowest input state, one input alone high or "
              "every input high. Other input states are faster, and the Liberty gives no minimum delay, so a hold "
              "check on a path from Z is optimistic and needs its own margin. "
              + prose.fill(texts, "data_arcs", fields)[0], ""]
    rows = []
    for corner, found in own.items():
        for load in LOADS:
            rows.append([corner, f"{load * 1000:g} fF", picoseconds(found["evaluate", load]),
                         picoseconds(found["precharge", load]), picoseconds(found["data", load])])
    lines += table_lines(["corner", "load on Z", "CLK to Z rise", "CLK to Z fall", "A to Z rise, slowest A"], rows)
    lines += ["", "| corner | rise setup, largest over the inputs | fall setup | hold after CLK falls | CLK high, at least | "
              "CLK low, at least |", "| --- | --- | --- | --- | --- | --- |"]
    lines += [f"| {corner} | {picoseconds(found['setup_rise'])} | {picoseconds(found['setup_fall'])} | "
              f"{picoseconds(found['hold'])} | {picoseconds(found['high'])} | {picoseconds(found['low'])} |"
              for corner, found in own.items()]
    lines += ["", "A positive setup is a time before CLK rises. " + prose.fill(texts, "widths", fields)[0], ""]

    # held states and noise rejection
    lines += held_lines(noise["low"], texts, fields)
    lines += noise_lines(cell, noise, texts, fields)

    # comparison with the kit
    lines += ["## Comparison with the kit", "",
              "The kit has no OR8 cell. The tables below set this cell beside two static OR8 gates built from the "
              f"kit's cells, at an input slew of {SLEW * 1000:g} ps. They are the tables of the study of the kit comparison "
              "(study/kit_comparison.md), computed by study/kit_comparison.py from the same Liberty files as this "
              "page. The delay of a static gate is its slowest path from a rising input to a rising X. The energy per "
              "evaluation is the internal energy of one CLK rise and fall for this cell, and of one rising and one "
              f"falling input along the slowest path for a static gate, at {LOADS[0] * 1000:g} fF and without the "
              "energy that charges the load.", ""]
    lines += kit_study.comparison_lines(comparison) + [""]
    lines += [f"Note that {cell.name} draws its CLK energy in every cycle, evaluating or not, while a static gate "
              "draws energy only when an input moves. CLK capacitance is measured with every input low, and an "
              "evaluating cycle draws more. The study also gives the static gates' DC noise margins.", ""]

    lines += [sizing.strip(), ""]
    lines += [f"The figures of {cell.name} come from {', '.join(path.name for path in sources['own'])}, which `make` "
              f"characterised with ngspice on the netlist that `signoff extract` wrote, its noise limits from "
              f"the {sources['reject'][0].name} of each corner, which char/reject.py measured on the same netlist, "
              f"and its size from {sources['lef'].name}. The kit's figures come from its "
              f"{', '.join(path.name for path in sources['kit'])}."]
    return "\n".join(lines) + "\n"


def datasheet(options):
    if not isinstance(CELLS.get(options.cell), Domino):
        raise CellError(f"{options.cell} is no domino gate of cells/")
    cell = CELLS[options.cell].check()
    texts = prose.read(cell)
    if not options.pdk_root:
        raise CellError("PDK_ROOT is not set, so the kit's Liberty and LEF cannot be found")
    sizing = Path(options.sizing)
    if not sizing.is_file():
        raise CellError(f"the sizing notes {sizing} are missing")
    size = lef_size(options.lef, cell.name)
    own_files = own_libraries(options.libs)
    own = {corner: figures(library, cell.name) for corner, (_, library) in own_files.items()}
    kit_files = kit_libraries(options.pdk_root, own_files)
    out = Path(options.out)
    figure = out.with_suffix(".svg")
    try:
        comparison = kit_study.compare(own_files, kit_files, [cell.name])
        found, margin = read_noise(cell, options.reject, list(own_files))
        noise = {"figures": found, "margin": margin, "figure": figure.name, "low": read_low_limits(cell, own_files),
                 "latest": read_latest_rise(cell, own_files)}
        draw(cell, Path(options.netlist), noise, texts["traces"], figure)
    except (kit_study.StudyError, RejectError, WaveformError, SimulationError) as error:
        raise CellError(str(error)) from None
    sources = {"own": [path for path, _ in own_files.values()], "lef": Path(options.lef),
               "kit": [path for path, _ in kit_files.values()],
               "reject": [Path(options.reject, corner, f"{cell.name}.reject.json") for corner in own_files]}
    liberty.save(out, text(cell, size, own, comparison, noise, sources, sizing.read_text(), texts))
    print(f"domino_sheet: wrote {out}")
    return 0


def main(argv=None):
    arguments = parser("python -m char.domino_sheet")
    arguments.add_argument("--sizing", required=True, help="the cell's sizing notes, cells/NAME/sizing.md")
    arguments.add_argument("--reject", required=True, help="folder of CORNER/NAME.reject.json from char/reject.py")
    arguments.add_argument("--netlist", required=True, help="the extracted netlist, for the drawn evaluation")
    return write(arguments.parse_args(argv), datasheet, "domino_sheet")


if __name__ == "__main__":
    sys.exit(main())
