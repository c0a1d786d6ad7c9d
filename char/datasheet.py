"""Datasheet writer"""

import argparse
import bisect
import math
import os
import re
import sys
from pathlib import Path

from . import liberty
from .cells import CELLS, CellError, lef_size
from .corners import CORNERS
from .liberty import LibertyError

KIT_LIBRARIES = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib", "ss": "sg13g2_stdcell_slow_1p08V_125C.lib",
                 "ff": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
KIT_FOLDER = Path("ihp-sg13g2", "libs.ref", "sg13g2_stdcell")
KIT_LEF = "sg13g2_stdcell.lef"

# (slew ns, load pF) points of the timing tables. Both must lie on the grid of every cell, because the cell's own
# figures are read as table entries and never interpolated.
POINTS = ((0.06, 0.004), (0.15, 0.035))

UNITS = {"time_unit": "1ns", "leakage_power_unit": "1pw", "capacitive_load_unit": "1,pf"}
THRESHOLDS = {**{name: 50.0 for name in liberty.THRESHOLDS},
              **{name: float(value) for name, value in liberty.SLEW_THRESHOLDS.items()}}
EDGES = ("rise", "fall")
EDGE_WORDS = {"rise": "rising", "fall": "falling"}
OWN_TABLES = [f"cell_{edge}" for edge in EDGES] + [f"{edge}_{kind}" for kind in ("transition", "power") for edge in EDGES]
KIT_TABLES = OWN_TABLES


# Tables

def bracket(index, value):
    """Position i with index[i] <= value <= index[i + 1]; a value outside the index is refused."""
    if len(index) < 2 or any(after <= before for before, after in zip(index, index[1:])):
        raise LibertyError(f"the index {index} is not rising")
    if not index[0] <= value <= index[-1]:
        raise LibertyError(f"{value:g} lies outside the index {index[0]:g} to {index[-1]:g}, and is not extrapolated")
    return min(bisect.bisect_right(index, value), len(index) - 1) - 1


def interpolate(slews, loads, rows, slew, load):
    """The table read bilinearly at (slew, load)."""
    i, j = bracket(slews, slew), bracket(loads, load)
    t = (slew - slews[i]) / (slews[i + 1] - slews[i])
    u = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - t) * (1 - u) * rows[i][j] + (1 - t) * u * rows[i][j + 1]
            + t * (1 - u) * rows[i + 1][j] + t * u * rows[i + 1][j + 1])


def entry(slews, loads, rows, slew, load):
    """The table entry at (slew, load); a point off the grid is refused."""
    at = []
    for axis, index, value in (("slew", slews, slew), ("load", loads, load)):
        found = [position for position, step in enumerate(index) if math.isclose(step, value, rel_tol=1e-6)]
        if not found:
            raise LibertyError(f"the {axis} {value:g} is not on the grid {', '.join(f'{step:g}' for step in index)}")
        at.append(found[0])
    return rows[at[0]][at[1]]


def slower(figures):
    """(edge, delay) of the slower output edge; a tie goes to the rising edge."""
    return max(((edge, figures[f"cell_{edge}"]) for edge in EDGES), key=lambda pair: pair[1])


# Liberty and LEF

def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"Liberty {path} is missing")
    library = liberty.read(path.read_text())
    check_units(library, path)
    return library


def check_units(library, path):
    """Refuse a library whose units or measurement thresholds differ from the project's, because its figures
    would then not compare."""
    for name, wanted in UNITS.items():
        found = library.attributes.get(name)
        text = ",".join(found) if isinstance(found, list) else found
        if text is None or text.replace(" ", "").lower() != wanted:
            raise LibertyError(f"{path.name}: {name} is {text}, not {wanted}")
    for name, wanted in THRESHOLDS.items():
        try:
            found = float(library.attributes[name])
        except (KeyError, ValueError):
            raise LibertyError(f"{path.name} has no number {name}") from None
        if found != wanted:
            raise LibertyError(f"{path.name}: {name} is {found:g}, not {wanted:g}")


def number(group, name):
    try:
        value = float(group.attributes[name])
    except (KeyError, ValueError, TypeError):
        raise LibertyError(f"{group.kind} {' '.join(group.names)} has no number {name}") from None
    if not math.isfinite(value):
        raise LibertyError(f"{group.kind} {' '.join(group.names)}: {name} is not finite")
    return value


def arc_table(library, group, arc, kind):
    """(slews, loads, rows) of one table of an arc, cell_rise to fall_power."""
    owner = "internal_power" if kind.endswith("_power") else "timing"
    found = [child for child in group.one("pin", arc.pin).all(owner)
             if child.attributes.get("related_pin") == arc.related and child.attributes.get("when", "") == arc.when]
    if len(found) != 1:
        raise LibertyError(f"{' '.join(group.names)}: {len(found)} {owner} groups from {arc.related} to {arc.pin}")
    return liberty.table(library, found[0].one(kind))


def cell_figures(library, name, arcs, kinds, lookup):
    """Leakage, pins and {(arc name, point): {kind: value}} of one cell in one library."""
    group = library.one("cell", name)
    figures = {"leakage": number(group, "cell_leakage_power"),
               "pins": {pin_name: pin for pin in group.all("pin") for pin_name in pin.names}, "arcs": {}}
    for arc in arcs:
        for kind in kinds:
            slews, loads, rows = arc_table(library, group, arc, kind)
            for point in POINTS:
                figures["arcs"].setdefault((arc.name, point), {})[kind] = lookup(slews, loads, rows, *point)
    return figures


def own_libraries(paths):
    """{corner name: (path, library)} in the order of CORNERS, each corner found by its library name."""
    names = {corner.library: corner.name for corner in CORNERS.values()}
    found = {}
    for path in map(Path, paths):
        library = read_library(path)
        corner = names.get(library.names[0] if library.names else "")
        if corner is None:
            raise LibertyError(f"{path.name} is library {' '.join(library.names)}, which is no corner of "
                               "char/corners.py")
        if corner in found:
            raise LibertyError(f"{path.name} and {found[corner][0].name} are both the {corner} corner")
        found[corner] = (path, library)
        print(f"datasheet: read {path.name} ({corner})")
    if "tt" not in found:
        raise LibertyError("no tt Liberty was given")
    return {name: found[name] for name in CORNERS if name in found}


def kit_libraries(pdk_root, corners):
    """{corner name: (path, library)} of the kit's Liberty files, each checked against its corner's conditions."""
    found = {}
    for name in corners:
        corner = CORNERS[name]
        path = Path(pdk_root, KIT_FOLDER, "lib", KIT_LIBRARIES[name])
        library = read_library(path)
        for attribute, wanted in (("nom_voltage", corner.vdd), ("nom_temperature", corner.temp)):
            if not math.isclose(number(library, attribute), wanted, abs_tol=1e-9):
                raise LibertyError(f"{path.name}: {attribute} is {number(library, attribute):g}, and the {name} "
                                   f"corner is {wanted:g}")
        found[name] = (path, library)
        print(f"datasheet: read the kit's {path.name} ({name})")
    return found


# Text

def picoseconds(value):
    return f"{value * 1000:.1f} ps"


def femtofarads(value):
    return f"{value * 1000:.2f} fF"


def listing(names):
    names = list(names)
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def point_cells(point):
    return [f"{point[0] * 1000:g} ps", f"{point[1] * 1000:g} fF"]


def row(cells):
    return "| " + " | ".join(cells) + " |"


def table_lines(heads, rows):
    return [row(heads), row(["---"] * len(heads))] + [row(cells) for cells in rows]


def text(cell, size, own, kit, kit_size, sources):
    kit_cell, description = cell.datasheet
    tt = own["tt"]
    lines = [f"# {cell.name}", "", "This page is generated by char/datasheet.py and must not be edited, because "
             "`make views` writes over it.", "", description, ""]

    # check the pins
    for pin in cell.pins:
        for corner, figures in (("tt", tt), (f"the kit's {kit_cell}", kit["tt"])):
            if pin.name not in figures["pins"]:
                raise LibertyError(f"{corner} Liberty has no pin {pin.name}")

    # function and size
    functions = ", ".join(f"{pin.name} = {tt['pins'][pin.name].attributes.get('function', '')}"
                          for pin in cell.outputs)
    width, height = size
    lines += table_lines(["function", "area", "size"],
                         [[functions, f"{width * height:.2f} um2", f"{width:g} um wide, {height:g} um high"]]) + [""]

    # pins
    lines += ["## Pins", ""]
    rows = []
    for pin in cell.pins:
        group = tt["pins"][pin.name]
        if pin.direction == "input":
            rows.append([pin.name, "input", femtofarads(number(group, "capacitance")),
                         f"max_transition {number(group, 'max_transition'):g} ns"])
        else:
            rows.append([pin.name, "output", "-", f"max_capacitance {number(group, 'max_capacitance'):g} pF"])
    lines += table_lines(["pin", "direction", "capacitance (tt)", "limit"], rows)
    lines += ["", "You must keep every input slew within max_transition and every load within max_capacitance, "
              "because the tables end there.", ""]

    # timing at each corner
    lines += ["## Timing", "", "Delays run from 50% of the input to 50% of the output, and transitions from 20% to "
              "80% of VDD. Every figure below is an entry of the corner's Liberty tables.", ""]
    for arc in cell.arcs:
        rows = []
        for corner, figures in own.items():
            for point in POINTS:
                found = figures["arcs"][arc.name, point]
                rows.append([corner] + point_cells(point) + [picoseconds(found[f"cell_{edge}"]) for edge in EDGES]
                            + [picoseconds(found[f"{edge}_transition"]) for edge in EDGES])
        lines += table_lines(["corner", f"slew at {arc.related}", f"load on {arc.pin}", "rise delay", "fall delay",
                              "rise transition", "fall transition"], rows) + [""]

    # leakage and energy
    energy_point = POINTS[0]
    lines += [f"Leakage is the Liberty cell_leakage_power. Internal energy is given per output edge at "
              f"{' and '.join(point_cells(energy_point))}.", ""]
    rows = []
    for corner, figures in own.items():
        row_cells = [corner, f"{figures['leakage']:.0f} pW"]
        for arc in cell.arcs:
            found = figures["arcs"][arc.name, energy_point]
            row_cells += [f"{found[f'{edge}_power'] * 1000:.2f} fJ" for edge in EDGES]
        rows.append(row_cells)
    heads = ["corner", "leakage"] + [f"internal energy, {arc.pin} {EDGE_WORDS[edge]}"
                                     for arc in cell.arcs for edge in EDGES]
    lines += table_lines(heads, rows) + [""]

    # comparison with the kit
    arc = cell.arcs[0]
    point = POINTS[0]
    own_edge, own_delay = slower(tt["arcs"][arc.name, point])
    kit_edge, kit_delay = slower(kit["tt"]["arcs"][arc.name, point])
    lines += [f"## Comparison with {kit_cell}", "",
              f"{kit_cell} is the nearest cell of the kit. Its figures are read from the kit's tables by bilinear "
              f"interpolation at the same slew and load. At {' and '.join(point_cells(point))} at tt, the slower "
              f"edge of {cell.name} ({arc.pin} {EDGE_WORDS[own_edge]}) takes {picoseconds(own_delay)}, against "
              f"{picoseconds(kit_delay)} ({arc.pin} {EDGE_WORDS[kit_edge]}) for {kit_cell}.", ""]
    kit_width, kit_height = kit_size
    kit_tt = kit["tt"]
    rows = [["area", f"{width * height:.2f} um2", f"{kit_width * kit_height:.2f} um2"]]
    for pin in cell.inputs:
        rows.append([f"capacitance of {pin.name} (tt)", femtofarads(number(tt["pins"][pin.name], "capacitance")),
                     femtofarads(number(kit_tt["pins"][pin.name], "capacitance"))])
    rows += [[f"leakage ({corner})", f"{own[corner]['leakage']:.0f} pW", f"{kit[corner]['leakage']:.0f} pW"]
             for corner in own]
    lines += table_lines(["figure", cell.name, kit_cell], rows) + [""]
    for arc in cell.arcs:
        for word, table in (("delay", "cell_{edge}"), ("transition", "{edge}_transition")):
            rows = []
            for corner in own:
                for point in POINTS:
                    ours, theirs = own[corner]["arcs"][arc.name, point], kit[corner]["arcs"][arc.name, point]
                    rows.append([corner] + point_cells(point)
                                + [picoseconds(figures[table.format(edge=edge)]) for figures in (ours, theirs)
                                   for edge in EDGES])
            lines += table_lines(["corner", f"slew at {arc.related}", f"load on {arc.pin}", f"rise {word}",
                                  f"fall {word}", f"kit rise {word}", f"kit fall {word}"], rows) + [""]

    # delay per area and energy
    lines += [f"Delay per area is the slower edge over the cell's area, and the internal energy is given per edge of "
              f"{arc.pin}, both at {' and '.join(point_cells(energy_point))}.", ""]
    rows = []
    for corner in own:
        ours, theirs = own[corner]["arcs"][arc.name, energy_point], kit[corner]["arcs"][arc.name, energy_point]
        rows.append([corner, f"{slower(ours)[1] * 1000 / (width * height):.1f} ps/um2",
                     f"{slower(theirs)[1] * 1000 / (kit_width * kit_height):.1f} ps/um2"]
                    + [f"{ours[f'{edge}_power'] * 1000:.2f} fJ" for edge in EDGES]
                    + [f"{theirs[f'{edge}_power'] * 1000:.2f} fJ" for edge in EDGES])
    lines += table_lines(["corner", "delay per area", "kit delay per area", f"energy, {arc.pin} rising",
                          f"energy, {arc.pin} falling", f"kit energy, {arc.pin} rising",
                          f"kit energy, {arc.pin} falling"], rows) + [""]

    # source of the figures
    lines += [f"The figures of {cell.name} come from {listing(path.name for path in sources['own'])}, which `make` "
              f"characterised with ngspice on the netlist that `signoff extract` wrote, and its size from "
              f"{sources['lef'].name}. The figures of {kit_cell} come from the kit's "
              f"{listing(path.name for path in sources['kit'])}, and its size from the kit's {KIT_LEF}."]
    return "\n".join(lines) + "\n"


# Command

def datasheet(options):
    if options.cell not in CELLS:
        raise CellError(f"no description of {options.cell} in char/cells.py")
    cell = CELLS[options.cell].check()
    if len(cell.datasheet) != 2:
        raise CellError(f"{cell.name} has no datasheet entry (nearest kit cell and description) in char/cells.py")
    kit_cell = cell.datasheet[0]
    if not options.pdk_root:
        raise CellError("PDK_ROOT is not set, so the kit's Liberty and LEF cannot be found")

    # read the cell's own views
    size = lef_size(options.lef, cell.name)
    own_files = own_libraries(options.libs)
    own = {corner: cell_figures(library, cell.name, cell.arcs, OWN_TABLES, entry)
           for corner, (_, library) in own_files.items()}

    # read the kit's cell
    kit_files = kit_libraries(options.pdk_root, own_files)
    kit = {corner: cell_figures(library, kit_cell, cell.arcs, KIT_TABLES, interpolate)
           for corner, (_, library) in kit_files.items()}
    kit_size = lef_size(Path(options.pdk_root, KIT_FOLDER, "lef", KIT_LEF), kit_cell)

    sources = {"own": [path for path, _ in own_files.values()], "lef": Path(options.lef),
               "kit": [path for path, _ in kit_files.values()]}
    liberty.save(options.out, text(cell, size, own, kit, kit_size, sources))
    print(f"datasheet: wrote {options.out}")
    return 0


def parser(prog):
    """The arguments that every datasheet writer takes."""
    found = argparse.ArgumentParser(prog=prog)
    found.add_argument("--cell", required=True)
    found.add_argument("--libs", nargs="+", required=True, help="the cell's Liberty files, one for each corner")
    found.add_argument("--lef", required=True, help="the cell's LEF")
    found.add_argument("--out", required=True, help="the datasheet, NAME.md")
    found.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", ""), help="folder that holds ihp-sg13g2")
    return found


def write(options, writer, label):
    """Run a datasheet writer, leaving no datasheet behind when it fails."""
    out = Path(options.out)
    for old in (out, out.with_name(out.name + ".partial")):
        old.unlink(missing_ok=True)
    try:
        return writer(options)
    except (CellError, LibertyError, OSError) as error:
        print(f"{label}: FAILED: {error}", file=sys.stderr)
        return 1


def main(argv=None):
    return write(parser("python -m char.datasheet").parse_args(argv), datasheet, "datasheet")


if __name__ == "__main__":
    sys.exit(main())
