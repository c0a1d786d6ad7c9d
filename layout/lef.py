"""LEF abstract from a cell's GDS"""

import argparse
import importlib.util
import os
import sys

import klayout.db as db

from layout.template import HEIGHT, LAYERS, SITE

POWER = {"VDD": "POWER", "VSS": "GROUND"}


class LefError(RuntimeError):
    """A layout that cannot be abstracted"""


def rectangles(region):
    """Split a Manhattan region into boxes, in nm."""
    boxes = []
    for polygon in region.each_merged():
        for part in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if not part.is_box():
                raise LefError(f"non-rectangular metal piece {part}")
            boxes.append(part.bbox())
    return sorted(boxes, key=lambda box: (box.bottom, box.left, box.top, box.right))


def read_pins(layout, cell):
    """Return each pin's Metal1 region and the Metal1 left over.

    A label on a Metal1.pin shape names a pin. A label off every pin shape names an
    inner net for probing: it must sit on Metal1 that no pin owns, and it is left out
    of the abstract.
    """
    metal = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["Metal1"])))
    pin_shapes = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["Metal1.pin"])))
    metal_pieces = list(metal.merged().each())
    nets = {}
    inner = {}
    for shape in cell.shapes(layout.layer(*LAYERS["Metal1.text"])).each():
        if not shape.is_text():
            continue
        name = shape.text.string
        point = shape.text.trans.disp.to_p()
        marker = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        pieces = [piece for piece in metal_pieces if not (db.Region(piece) & marker).is_empty()]
        if len(pieces) != 1:
            raise LefError(f"label {name} touches {len(pieces)} Metal1 pieces")
        if (pin_shapes & marker).is_empty():
            inner.setdefault(name, db.Region()).insert(pieces[0])
            continue
        region = nets.setdefault(name, db.Region())
        region.insert(pieces[0])
    if not nets:
        raise LefError("no pin labels on Metal1")
    used = db.Region()
    for region in nets.values():
        used += region
    for name, region in inner.items():
        if name in nets:
            raise LefError(f"inner label {name} has the name of a pin")
        if not (region & used).is_empty():
            raise LefError(f"inner label {name} sits on the metal of a pin")
    return nets, metal - used


def fmt(value):
    return f"{value / 1000:.3f}".rstrip("0").rstrip(".")


def write_lef(gds_path, directions):
    """Return the LEF text of the one top cell in gds_path."""
    if not os.path.isfile(gds_path):
        raise LefError(f"no GDS at {gds_path}")
    layout = db.Layout()
    layout.read(gds_path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LefError(f"{gds_path} has {len(tops)} top cells")
    cell = tops[0]
    boundary = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["prBoundary"]))).bbox()
    if boundary.empty() or boundary.left != 0 or boundary.bottom != 0 or boundary.height() != HEIGHT:
        raise LefError(f"{cell.name}: prBoundary {boundary} is not a row cell outline")
    if boundary.width() % SITE:
        raise LefError(f"{cell.name}: width {boundary.width()} nm is not a whole number of sites")
    nets, obstruction = read_pins(layout, cell)
    upper = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["Metal2"])))
    missing = sorted(set(nets) - set(directions) - set(POWER))
    if missing:
        raise LefError(f"{cell.name}: no direction for pins {missing}")
    absent = sorted(set(directions) - set(nets))
    if absent:
        raise LefError(f"{cell.name}: pins {absent} have no label in the layout")

    lines = [
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell.name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell.name} 0 0 ;",
        f"  SIZE {fmt(boundary.width())} BY {fmt(boundary.height())} ;",
        "  SYMMETRY X Y ;",
        "  SITE CoreSite ;",
    ]
    for name in sorted(nets, key=lambda net: (net in POWER, net)):
        lines.append(f"  PIN {name}")
        if name in POWER:
            lines += ["    DIRECTION INOUT ;", f"    USE {POWER[name]} ;", "    SHAPE ABUTMENT ;"]
        else:
            lines += [f"    DIRECTION {directions[name].upper()} ;", "    USE SIGNAL ;"]
        lines += ["    PORT", "      LAYER Metal1 ;"]
        for box in rectangles(nets[name]):
            lines.append(f"        RECT {fmt(box.left)} {fmt(box.bottom)} {fmt(box.right)} {fmt(box.top)} ;")
        lines += ["    END", f"  END {name}"]
    layers = [(name, rectangles(region)) for name, region in (("Metal1", obstruction), ("Metal2", upper))]
    if any(boxes for _, boxes in layers):
        lines.append("  OBS")
        for name, boxes in layers:
            if boxes:
                lines.append(f"    LAYER {name} ;")
                for box in boxes:
                    lines.append(f"      RECT {fmt(box.left)} {fmt(box.bottom)} {fmt(box.right)} {fmt(box.top)} ;")
        lines.append("  END")
    lines += [f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def generator_pins(generator):
    """Load a cell generator and return the signal directions that it declares."""
    spec = importlib.util.spec_from_file_location("generator", generator)
    if spec is None:
        raise LefError(f"cannot load generator {generator}")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return {net: direction for net, direction in module.build().pins.items() if net not in POWER}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("generator", help="the cell's layout generator, for pin directions")
    parser.add_argument("lef")
    args = parser.parse_args()
    try:
        text = write_lef(args.gds, generator_pins(args.generator))
    except LefError as error:
        sys.exit(f"lef: {error}")
    os.makedirs(os.path.dirname(args.lef) or ".", exist_ok=True)
    with open(args.lef, "w") as handle:
        handle.write(text)
    print(f"lef: wrote {args.lef}")


if __name__ == "__main__":
    main()
