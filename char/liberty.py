"""Liberty writer and reader"""

import dataclasses
import math
import os
import re
from pathlib import Path

THRESHOLDS = [f"{kind}_threshold_pct_{edge}" for kind in ("input", "output") for edge in ("fall", "rise")]
SLEW_THRESHOLDS = {f"slew_{end}_threshold_pct_{edge}": value
                   for end, value in (("lower", 20), ("upper", 80)) for edge in ("fall", "rise")}


class LibertyError(ValueError):
    pass


@dataclasses.dataclass
class CellFigures:
    """What the runs of one cell at one corner gave, in Liberty units (ns, pF, pW, pJ)."""

    cell: object
    area: float  # um2
    leakage: dict  # when: pW
    capacitance: dict  # pin: {"rise": pF, "fall": pF}
    tables: dict  # (arc name, output edge): {"cell", "transition", "power": rows over slew, columns over load}
    constraints: dict = dataclasses.field(default_factory=dict)  # (pin, timing_type): {"rise", "fall": rows}
    pulse_widths: dict = dataclasses.field(default_factory=dict)  # pin: {"high", "low": ns over the clock slews}


def number(value):
    if not math.isfinite(value):
        raise LibertyError(f"{value} cannot go into Liberty")
    return f"{value:.6g}"


def index(values):
    return '("' + ", ".join(number(value) for value in values) + '")'


def table_lines(kind, template, first, second, rows, indent):
    pad = " " * indent
    lines = [f"{pad}{kind} ({template}) {{", f"{pad}  index_1 {index(first)};", f"{pad}  index_2 {index(second)};",
             f'{pad}  values ( \\']
    rows = ['"' + ", ".join(number(value) for value in row) + '"' for row in rows]
    lines += [f"{pad}    {row}, \\" for row in rows[:-1]] + [f"{pad}    {rows[-1]} \\", f"{pad}  );", f"{pad}}}"]
    return lines


def check_rows(cell, what, rows, first, second):
    if len(rows) != len(first) or any(len(row) != len(second) for row in rows):
        raise LibertyError(f"{cell.name} {what} table is not {len(first)} by {len(second)}")


def constraint_lines(figures, pin):
    """The setup and hold groups of an input against the clock."""
    cell = figures.cell
    lines = []
    for (owner, kind), tables in figures.constraints.items():
        if owner != pin.name:
            continue
        if set(tables) != {"rise", "fall"}:
            raise LibertyError(f"{cell.name} {pin.name} {kind} needs rise and fall tables")
        lines += ["      timing () {", f'        related_pin : "{cell.clock}";', f"        timing_type : {kind};"]
        for edge in ("rise", "fall"):
            check_rows(cell, f"{pin.name} {kind} {edge}", tables[edge], cell.constrained_slews, cell.clock_slews)
            lines += table_lines(f"{edge}_constraint", f"constraint_{cell.name}", cell.constrained_slews,
                                 cell.clock_slews, tables[edge], 8)
        lines.append("      }")
    return lines


def width_lines(figures, pin):
    """The minimum pulse widths of a clock pin, by its own slew; rise_constraint is the high phase."""
    cell = figures.cell
    widths = figures.pulse_widths.get(pin.name)
    if not widths:
        return []
    if set(widths) != {"high", "low"} or any(len(widths[phase]) != len(cell.clock_slews) for phase in widths):
        raise LibertyError(f"{cell.name} {pin.name} needs a high and a low pulse width for each of {len(cell.clock_slews)} slews")
    lines = ["      timing () {", f'        related_pin : "{pin.name}";', "        timing_type : min_pulse_width;"]
    for edge, phase in (("rise", "high"), ("fall", "low")):
        lines += [f"        {edge}_constraint (width_{cell.name}) {{", f"          index_1 {index(cell.clock_slews)};",
                  f'          values ("{", ".join(number(value) for value in widths[phase])}");', "        }"]
    return lines + ["      }"]


def cell_lines(figures):
    cell = figures.cell
    delay, energy = f"delay_{cell.name}", f"energy_{cell.name}"
    for (arc, edge), tables in figures.tables.items():
        for name, rows in tables.items():
            check_rows(cell, f"{arc} {edge}: the {name}", rows, cell.slews, cell.loads)
    if not figures.leakage:
        raise LibertyError(f"{cell.name} has no leakage figures")
    names = {pin.name for pin in cell.inputs}
    strangers = {owner for owner, _ in figures.constraints} | set(figures.pulse_widths)
    if strangers - names:
        raise LibertyError(f"{cell.name}: constraints name {', '.join(sorted(strangers - names))}, which are no inputs")

    # write the cell and its leakage
    lines = [f"  cell ({cell.name}) {{", f"    area : {number(figures.area)};",
             f"    cell_leakage_power : {number(sum(figures.leakage.values()) / len(figures.leakage))};"]
    for when, watts in figures.leakage.items():
        lines += ["    leakage_power () {", f"      value : {number(watts)};", f'      when : "{when}";', "    }"]

    # write the inputs
    for pin in cell.inputs:
        rise, fall = (figures.capacitance[pin.name][edge] for edge in ("rise", "fall"))
        lines += [f"    pin ({pin.name}) {{", "      direction : input;"] + ["      clock : true;"] * pin.clock
        lines += [f"      capacitance : {number(max(rise, fall))};",
                  f"      rise_capacitance : {number(rise)};", f"      fall_capacitance : {number(fall)};",
                  f"      max_transition : {number(pin.max_transition)};"]
        lines += width_lines(figures, pin) + constraint_lines(figures, pin) + ["    }"]

    # write the outputs, each arc with its energy
    for pin in cell.outputs:
        lines += [f"    pin ({pin.name}) {{", "      direction : output;", f'      function : "{pin.function}";',
                  f"      max_capacitance : {number(pin.max_capacitance)};"]
        for arc in (arc for arc in cell.arcs if arc.pin == pin.name):
            found = {edge: figures.tables.get((arc.name, edge)) for edge in arc.edges}
            if None in found.values():
                raise LibertyError(f"{cell.name} {arc.name} lacks the tables of an edge")
            lines += ["      timing () {", f'        related_pin : "{arc.related}";', f"        timing_sense : {arc.sense};",
                      f"        timing_type : {arc.timing_type};"] + [f'        when : "{arc.when}";'] * bool(arc.when)
            for edge in arc.edges:
                lines += table_lines(f"cell_{edge}", delay, cell.slews, cell.loads, found[edge]["cell"], 8)
                lines += table_lines(f"{edge}_transition", delay, cell.slews, cell.loads, found[edge]["transition"], 8)
            lines.append("      }")

            # give energy only where the arc's runs measured it
            powered = ["power" in tables for tables in found.values()]
            if not any(powered):
                continue
            if not all(powered):
                raise LibertyError(f"{cell.name} {arc.name} has the energy of only some edges")
            lines += ["      internal_power () {", f'        related_pin : "{arc.related}";']
            lines += [f'        when : "{arc.when}";'] * bool(arc.when)
            for edge in arc.edges:
                lines += table_lines(f"{edge}_power", energy, cell.slews, cell.loads, found[edge]["power"], 8)
            lines.append("      }")
        lines.append("    }")
    return lines + ["  }"]


def library_text(corner, every):
    """A whole library for one corner, with the kit's units and thresholds."""
    lines = [f"library ({corner.library}) {{", "  delay_model : table_lookup;", "  capacitive_load_unit (1,pf);",
             '  current_unit : "1uA";', '  leakage_power_unit : "1pW";', '  pulling_resistance_unit : "1kohm";',
             '  time_unit : "1ns";', '  voltage_unit : "1V";']
    lines += [f"  {name} : 50;" for name in THRESHOLDS]
    lines += [f"  {name} : {value};" for name, value in SLEW_THRESHOLDS.items()]
    lines += ["  slew_derate_from_library : 1;", "  nom_process : 1;", f"  nom_temperature : {number(corner.temp)};",
              f"  nom_voltage : {number(corner.vdd)};", f"  operating_conditions ({corner.library}) {{", "    process : 1;",
              f"    temperature : {number(corner.temp)};", f"    voltage : {number(corner.vdd)};", "  }",
              f"  default_operating_conditions : {corner.library};"]
    for figures in every:
        cell = figures.cell
        for kind, name, variable in (("lu_table_template", f"delay_{cell.name}", "input_net_transition"),
                                     ("power_lut_template", f"energy_{cell.name}", "input_transition_time")):
            lines += [f"  {kind} ({name}) {{", f"    variable_1 : {variable};", "    variable_2 : total_output_net_capacitance;",
                      f"    index_1 {index(cell.slews)};", f"    index_2 {index(cell.loads)};", "  }"]
        if figures.constraints:
            lines += [f"  lu_table_template (constraint_{cell.name}) {{", "    variable_1 : constrained_pin_transition;",
                      "    variable_2 : related_pin_transition;", f"    index_1 {index(cell.constrained_slews)};",
                      f"    index_2 {index(cell.clock_slews)};", "  }"]
        if figures.pulse_widths:
            lines += [f"  lu_table_template (width_{cell.name}) {{", "    variable_1 : constrained_pin_transition;",
                      f"    index_1 {index(cell.clock_slews)};", "  }"]
    for figures in every:
        lines += cell_lines(figures)
    return "\n".join(lines + ["}"]) + "\n"


def save(path, text):
    """Write a library whole or not at all."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    os.replace(partial, path)


def write(path, corner, every):
    save(path, library_text(corner, every))


# Reader

@dataclasses.dataclass
class Group:
    kind: str
    names: list
    attributes: dict = dataclasses.field(default_factory=dict)
    groups: list = dataclasses.field(default_factory=list)

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def one(self, kind, name=None):
        found = [group for group in self.all(kind) if name is None or name in group.names]
        if len(found) != 1:
            raise LibertyError(f"{self.kind} {' '.join(self.names)} has {len(found)} {kind} {name or ''} groups")
        return found[0]


TOKEN = re.compile(r'\s*(?:("(?:[^"\\]|\\.)*")|([(){}:;,])|([^\s(){}:;,"]+))')


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\\\r?\n", " ", text)
    at, found = 0, []
    while at < len(text):
        match = TOKEN.match(text, at)
        if not match or match.end() == at:
            if text[at:].strip():
                raise LibertyError(f"cannot read Liberty at {text[at:at + 40]!r}")
            break
        quoted, mark, word = match.groups()
        if quoted is not None:
            found.append(("word", quoted[1:-1]))
        elif mark:
            found.append((mark, mark))
        elif word:
            found.append(("word", word))
        at = match.end()
    return found


def read(text):
    """The top group of a Liberty text."""
    items = tokens(text)
    at = 0

    def take(kind):
        nonlocal at
        if at >= len(items) or items[at][0] != kind:
            seen = items[at][1] if at < len(items) else "the end"
            raise LibertyError(f"Liberty: expected {kind!r}, found {seen!r}")
        at += 1
        return items[at - 1][1]

    def statements(group):
        nonlocal at
        while at < len(items) and items[at][0] != "}":
            name = take("word")
            if at < len(items) and items[at][0] == ":":
                take(":")
                group.attributes[name] = take("word")
                take(";")
                continue
            take("(")
            words = []
            while at < len(items) and items[at][0] != ")":
                words.append(take("word"))
                if at < len(items) and items[at][0] == ",":
                    take(",")
            take(")")
            if at < len(items) and items[at][0] == "{":
                take("{")
                child = Group(name, words)
                statements(child)
                take("}")
                group.groups.append(child)
            else:
                take(";")
                group.attributes[name] = words

    top = Group("", [])
    statements(top)
    if at != len(items) or len(top.groups) != 1 or top.groups[0].kind != "library":
        raise LibertyError("Liberty: the text is not one library group")
    return top.groups[0]


def values(group, attribute):
    """The numbers of an index or values attribute."""
    found = group.attributes.get(attribute)
    if found is None:
        raise LibertyError(f"{group.kind} {' '.join(group.names)} has no {attribute}")
    text = ",".join(found) if isinstance(found, list) else found
    try:
        numbers = [float(word) for word in re.split(r"[,\s]+", text.strip()) if word]
    except ValueError:
        raise LibertyError(f"{group.kind} {attribute} holds something other than numbers") from None
    if not numbers or not all(map(math.isfinite, numbers)):
        raise LibertyError(f"{group.kind} {attribute} is empty or not finite")
    return numbers


def row(library, group):
    """(index_1, values) of a one-dimensional table, its index taken from its template where it has none."""
    template = next((other for other in library.groups if other.kind.endswith("_template") and group.names[:1] == other.names), None)
    if template is None:
        raise LibertyError(f"{group.kind} uses the template {' '.join(group.names)}, which the library lacks")
    first = values(group if "index_1" in group.attributes else template, "index_1")
    flat = values(group, "values")
    if len(flat) != len(first):
        raise LibertyError(f"{group.kind} has {len(flat)} values for an index of {len(first)}")
    return first, flat


def table(library, group):
    """(index_1, index_2, rows) of a two-dimensional table, its indices taken from its template where it has none."""
    template = next((other for other in library.groups if other.kind.endswith("_template") and group.names[:1] == other.names), None)
    if template is None:
        raise LibertyError(f"{group.kind} uses the template {' '.join(group.names)}, which the library lacks")
    first, second = (values(group if name in group.attributes else template, name) for name in ("index_1", "index_2"))
    flat = values(group, "values")
    if len(flat) != len(first) * len(second):
        raise LibertyError(f"{group.kind} has {len(flat)} values for a {len(first)} by {len(second)} table")
    return first, second, [flat[i * len(second):(i + 1) * len(second)] for i in range(len(first))]
