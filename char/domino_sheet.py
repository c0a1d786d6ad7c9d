"""Datasheet writer for the domino gates"""

import sys
from pathlib import Path

from . import kit_pair, liberty
from .cells import CELLS, CellError, lef_size
from .datasheet import (KIT_LEF, entry, femtofarads, interpolate, kit_libraries, number, own_libraries, parser,
                        picoseconds, table_lines, write)
from .liberty import LibertyError

SLEW = 0.08  # ns, a slew of every table, for the timing and comparison tables
LOADS = (0.005, 0.1)  # pF, a light load and the max_capacitance of Z
KIT_CELLS = (kit_pair.FIRST, kit_pair.FIRST, kit_pair.SECOND)  # two OR4 into one OR2 make the kit's OR8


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


def kit_figures(library):
    """The kit's OR8 pair at one corner: delay, area, input capacitance, leakage and energy per evaluation."""
    found = {"area": sum(number(library.one("cell", name), "area") for name in KIT_CELLS),
             "leakage": sum(number(library.one("cell", name), "cell_leakage_power") for name in KIT_CELLS),
             "capacitance": number(library.one("cell", kit_pair.FIRST).one("pin", "A"), "capacitance")}
    for load in LOADS:
        found["delay", load] = kit_pair.pair_delay(library, SLEW, load)[0]

    # One evaluation moves the or4 input up and back down, and the pair's output with it
    total = 0.0
    for name, load in ((kit_pair.FIRST, number(library.one("cell", kit_pair.SECOND).one("pin", "A"), "capacitance")),
                       (kit_pair.SECOND, LOADS[0])):
        group = [power for power in library.one("cell", name).one("pin", "X").all("internal_power")
                 if power.attributes.get("related_pin") == "A"]
        if not group:
            raise LibertyError(f"{name} has no internal_power from A")
        for edge in ("rise", "fall"):
            slews, loads, rows = liberty.table(library, group[0].one(f"{edge}_power"))
            total += interpolate(slews, loads, rows, max(SLEW, slews[0]), load)
    found["cycle_energy"] = total
    return found


# Text

def text(cell, size, own, kit, sources, sizing):
    width_um, height_um = size
    tt = own["tt"]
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
              "slew on every input. The CLK delays are taken at the slowest input that is high alone. The delay from "
              "an input is defined with that input rising exactly at its rise setup before CLK, and is measured "
              "from the input at 50% to Z at 50%, so it is the setup plus the evaluation.", ""]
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
    lines += ["", "A positive setup is a time before CLK rises. The CLK high width is long enough for Z to reach 90% "
              "of VDD into 0.1 pF, and the low width for F and Z to be restored after an evaluation.", ""]

    # comparison with the kit
    lines += ["## Comparison with the kit", "",
              f"The nearest static gate of the kit is an OR8 of two {kit_pair.FIRST} driving one {kit_pair.SECOND}. "
              "Its delay is the slowest rising path from an input, read from the kit's tables at the same slew and "
              "load by char/kit_pair.py, and its area and leakage are those of the three cells. Its energy per evaluation is the internal energy of one OR4 and the OR2 for one "
              "rising and one falling input, and that of npg_or8_1 is the internal energy of one CLK rise and one CLK fall, "
              f"both at {SLEW * 1000:g} ps and {LOADS[0] * 1000:g} fF, without the energy that charges the load.", ""]
    rows = []
    for corner in own:
        for load in LOADS:
            rows.append([corner, f"{load * 1000:g} fF", picoseconds(own[corner]["evaluate", load]),
                         picoseconds(kit[corner]["delay", load])])
    lines += table_lines(["corner", "load", f"{cell.name}, CLK to Z", "kit pair, A to X"], rows) + [""]
    rows = [["area", f"{width_um * height_um:.2f} um2", f"{kit['tt']['area']:.2f} um2"],
            ["input capacitance (tt)", femtofarads(tt["capacitance"]["A0"]), femtofarads(kit["tt"]["capacitance"])],
            ["CLK capacitance (tt)", femtofarads(tt["capacitance"]["CLK"]), "-"]]
    rows += [[f"leakage ({corner})", f"{own[corner]['leakage']:.0f} pW", f"{kit[corner]['leakage']:.0f} pW"] for corner in own]
    rows += [[f"energy per evaluation ({corner})", f"{own[corner]['cycle_energy'] * 1000:.1f} fJ",
              f"{kit[corner]['cycle_energy'] * 1000:.1f} fJ"] for corner in own]
    lines += table_lines(["figure", cell.name, "kit pair"], rows) + [""]
    lines += ["Note that npg_or8_1 draws its CLK energy in every cycle, evaluating or not, while the static pair "
              "draws energy only when an input moves.", ""]

    lines += [sizing.strip(), ""]
    lines += [f"The figures of {cell.name} come from {', '.join(path.name for path in sources['own'])}, which `make` "
              f"characterised with ngspice on the netlist that `signoff extract` wrote, and its size from "
              f"{sources['lef'].name}. The kit's figures come from its {', '.join(path.name for path in sources['kit'])} "
              f"and {KIT_LEF}."]
    return "\n".join(lines) + "\n"


def datasheet(options):
    if options.cell not in CELLS:
        raise CellError(f"no description of {options.cell} in char/cells.py")
    cell = CELLS[options.cell].check()
    if not options.pdk_root:
        raise CellError("PDK_ROOT is not set, so the kit's Liberty and LEF cannot be found")
    sizing = Path(options.sizing)
    if not sizing.is_file():
        raise CellError(f"the sizing notes {sizing} are missing")
    size = lef_size(options.lef, cell.name)
    own_files = own_libraries(options.libs)
    own = {corner: figures(library, cell.name) for corner, (_, library) in own_files.items()}
    kit_files = kit_libraries(options.pdk_root, own_files)
    kit = {corner: kit_figures(library) for corner, (_, library) in kit_files.items()}
    sources = {"own": [path for path, _ in own_files.values()], "lef": Path(options.lef),
               "kit": [path for path, _ in kit_files.values()]}
    liberty.save(options.out, text(cell, size, own, kit, sources, sizing.read_text()))
    print(f"domino_sheet: wrote {options.out}")
    return 0


def main(argv=None):
    arguments = parser("python -m char.domino_sheet")
    arguments.add_argument("--sizing", required=True, help="the cell's sizing notes, cells/NAME/sizing.md")
    return write(arguments.parse_args(argv), datasheet, "domino_sheet")


if __name__ == "__main__":
    sys.exit(main())
