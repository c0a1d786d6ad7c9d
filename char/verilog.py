"""Verilog models with specify delays"""

import argparse
import sys
from pathlib import Path

from . import liberty
from .cells import CELLS, CellError, Domino
from .liberty import LibertyError


def nearest(index, wanted):
    """Position of the index entry closest to wanted; a tie goes to the lower entry."""
    if not index[0] <= wanted <= index[-1]:
        raise LibertyError(f"{wanted} lies outside the index {index[0]} to {index[-1]}")
    return min(range(len(index)), key=lambda at: (abs(index[at] - wanted), at))


def path_delays(library, cell):
    """{(related, pin): (rise ns, fall ns)}, each the cell_rise or cell_fall entry at the grid point nearest to the
    cell's specify slew and load. An arc with one edge gives its delay to both."""
    group = library.one("cell", cell.name)
    delays = {}
    for arc in cell.arcs:
        timing = [found for found in group.one("pin", arc.pin).all("timing")
                  if found.attributes.get("related_pin") == arc.related and found.attributes.get("when", "") == arc.when]
        if len(timing) != 1:
            raise LibertyError(f"{cell.name}: {len(timing)} timing groups from {arc.related} to {arc.pin}")
        pair = []
        for edge in arc.edges:
            slews, loads, rows = liberty.table(library, timing[0].one(f"cell_{edge}"))
            pair.append(rows[nearest(slews, cell.specify_slew)][nearest(loads, cell.specify_load)])
        delays[arc.related, arc.pin] = tuple(pair * 2)[:2]
    return delays


def timing_checks(library, cell):
    """({(pin, edge): setup ns}, {(pin, kind): hold ns}, {"high", "low": width ns}) of a domino gate, each the entry of its
    table nearest to the specify slew on both pins. The hold is the larger of its edges, because $hold takes both."""
    group = library.one("cell", cell.name)
    setups, holds = {}, {}
    for pin in cell.data:
        for kind in ("setup_rising", "hold_falling", "hold_rising"):
            timing = [found for found in group.one("pin", pin.name).all("timing")
                      if found.attributes.get("timing_type") == kind and found.attributes.get("related_pin") == cell.clock]
            if len(timing) != 1:
                raise LibertyError(f"{cell.name}: {len(timing)} {kind} groups of {pin.name}")
            entries = {}
            for edge in ("rise", "fall"):
                data, clock, rows = liberty.table(library, timing[0].one(f"{edge}_constraint"))
                entries[edge] = rows[nearest(data, cell.specify_slew)][nearest(clock, cell.specify_slew)]
            if kind == "setup_rising":
                setups |= {(pin.name, edge): value for edge, value in entries.items()}
            else:
                holds[pin.name, kind] = max(entries.values())

    # take the widths from the clock's own table
    timing = [found for found in group.one("pin", cell.clock).all("timing")
              if found.attributes.get("timing_type") == "min_pulse_width"]
    if len(timing) != 1:
        raise LibertyError(f"{cell.name}: {len(timing)} min_pulse_width groups of {cell.clock}")
    widths = {}
    for edge, phase in (("rise", "high"), ("fall", "low")):
        slews, values = liberty.row(library, timing[0].one(f"{edge}_constraint"))
        widths[phase] = values[nearest(slews, cell.specify_slew)]
    return setups, holds, widths


def expression(function):
    """A Liberty function in Verilog."""
    return function.replace("!", "~").replace("*", "&").replace("+", "|")


def model(cell, delays, corner_name, checks=None):
    ports = [port for port in cell.ports if port not in ("VDD", "VSS")]
    lines = [f"// {cell.name} behavioural model", "`timescale 1ns/1ps", "`celldefine",
             f"module {cell.name} ({', '.join(ports)});"]
    lines += [f"  {pin.direction} {pin.name};" for pin in cell.pins] + ["  reg notifier;"] * bool(checks)
    lines += [""] + [f"  assign {pin.name} = {expression(pin.function)};" for pin in cell.outputs] + [""]
    lines += [f"  // cell_rise and cell_fall of the {corner_name} Liberty at the grid point nearest to "
              f"{cell.specify_slew:g} ns and {cell.specify_load:g} pF", "  specify"]
    single = [(arc.related, arc.pin) for arc in cell.arcs if len(arc.edges) == 1]
    for (related, pin), (rise, fall) in delays.items():
        if single and (related, pin) == single[0]:
            lines.append(f"    // the data inputs reach {pin} only by rising, so both edges take the rise delay")
        lines.append(f"    ({related} => {pin}) = ({rise:.3f}, {fall:.3f});")
    if checks:
        setups, holds, widths = checks
        clock = cell.clock
        lines += ["", f"    // setup_rising, hold_falling, hold_rising and min_pulse_width entries nearest to "
                  f"{cell.specify_slew:g} ns on every pin"]
        for pin in cell.data:
            lines += [f"    $setup (posedge {pin.name}, posedge {clock}, {setups[pin.name, 'rise']:.3f}, notifier);",
                      f"    $setup (negedge {pin.name}, posedge {clock}, {setups[pin.name, 'fall']:.3f}, notifier);",
                      f"    $hold (negedge {clock}, {pin.name}, {holds[pin.name, 'hold_falling']:.3f}, notifier);",
                      f"    $hold (posedge {clock}, {pin.name}, {holds[pin.name, 'hold_rising']:.3f}, notifier);"]
        lines += [f"    $width (posedge {clock}, {widths['high']:.3f}, 0, notifier);",
                  f"    $width (negedge {clock}, {widths['low']:.3f}, 0, notifier);"]
    lines += ["  endspecify", "endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m char.verilog")
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--lib", required=True, help="the typical Liberty")
    parser.add_argument("--out", required=True, help="folder for NAME.v")
    options = parser.parse_args(argv)
    try:
        path = Path(options.lib)
        if not path.is_file():
            raise LibertyError(f"Liberty {path} is missing")
        library = liberty.read(path.read_text())
        corner_name = library.names[0] if library.names else path.stem
        for name in options.cells:
            if name not in CELLS:
                raise CellError(f"no description of {name} in char/cells.py")
            cell = CELLS[name].check()
            checks = timing_checks(library, cell) if isinstance(cell, Domino) else None
            text = model(cell, path_delays(library, cell), corner_name, checks)
            out = Path(options.out, f"{name}.v")
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text(text)
            print(f"verilog: wrote {out}")
    except (CellError, LibertyError) as error:
        print(f"verilog: FAILED: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
