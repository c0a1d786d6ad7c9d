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


def number(value):
    if not math.isfinite(value):
        raise LibertyError(f"{value} cannot go into Liberty")
    return f"{value:.6g}"


def index(values):
    return '("' + ", ".join(number(value) for value in values) + '")'


def table_lines(kind, template, cell, rows, indent):
    pad = " " * indent
    lines = [f"{pad}{kind} ({template}) {{", f"{pad}  index_1 {index(cell.slews)};", f"{pad}  index_2 {index(cell.loads)};",
             f'{pad}  values ( \\']
    rows = ['"' + ", ".join(number(value) for value in row) + '"' for row in rows]
    lines += [f"{pad}    {row}, \\" for row in rows[:-1]] + [f"{pad}    {rows[-1]} \\", f"{pad}  );", f"{pad}}}"]
    return lines


def cell_lines(figures):
    cell = figures.cell
    delay, energy = f"delay_{cell.name}", f"energy_{cell.name}"
    for (arc, edge), tables in figures.tables.items():
        for name, rows in tables.items():
            if len(rows) != len(cell.slews) or any(len(row) != len(cell.loads) for row in rows):
                raise LibertyError(f"{cell.name} {arc} {edge}: the {name} table is not {len(cell.slews)} by {len(cell.loads)}")
    if not figures.leakage:
        raise LibertyError(f"{cell.name} has no leakage figures")

    # write the cell and its leakage
    lines = [f"  cell ({cell.name}) {{", f"    area : {number(figures.area)};",
             f"    cell_leakage_power : {number(sum(figures.leakage.values()) / len(figures.leakage))};"]
    for when, watts in figures.leakage.items():
        lines += ["    leakage_power () {", f"      value : {number(watts)};", f'      when : "{when}";', "    }"]

    # write the inputs
    for pin in cell.inputs:
        rise, fall = (figures.capacitance[pin.name][edge] for edge in ("rise", "fall"))
        lines += [f"    pin ({pin.name}) {{", "      direction : input;", f"      capacitance : {number(max(rise, fall))};",
                  f"      rise_capacitance : {number(rise)};", f"      fall_capacitance : {number(fall)};",
                  f"      max_transition : {number(pin.max_transition)};", "    }"]

    # write the outputs, each arc with its energy
    for pin in cell.outputs:
        lines += [f"    pin ({pin.name}) {{", "      direction : output;", f'      function : "{pin.function}";',
                  f"      max_capacitance : {number(pin.max_capacitance)};"]
        for arc in (arc for arc in cell.arcs if arc.pin == pin.name):
            found = {edge: figures.tables.get((arc.name, edge)) for edge in ("rise", "fall")}
            if None in found.values():
                raise LibertyError(f"{cell.name} {arc.name} lacks the tables of an edge")
            lines += ["      timing () {", f'        related_pin : "{arc.related}";', f"        timing_sense : {arc.sense};",
                      f"        timing_type : {arc.timing_type};"] + [f'        when : "{arc.when}";'] * bool(arc.when)
            for edge in ("rise", "fall"):
                lines += table_lines(f"cell_{edge}", delay, cell, found[edge]["cell"], 8)
                lines += table_lines(f"{edge}_transition", delay, cell, found[edge]["transition"], 8)
            lines += ["      }", "      internal_power () {", f'        related_pin : "{arc.related}";']
            lines += [f'        when : "{arc.when}";'] * bool(arc.when)
            for edge in ("rise", "fall"):
                lines += table_lines(f"{edge}_power", energy, cell, found[edge]["power"], 8)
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
