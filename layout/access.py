"""Router access to Metal1 pins"""

import klayout.db as db

from layout.template import HEIGHT, TemplateError

# Track crossings of the ihp-sg13g2 platform: Metal1 tracks in x, Metal2 tracks in y
TRACK_X = 480
TRACK_Y = 420

# Via1 and its Metal1 enclosure (V1.a, V1.c and the end cap of V1.c1), in nm
VIA = 190
SIDE = 10
END = 50

# Metal2 enclosure of Via1 (M2.c, M2.c1) and Metal2 space (M2.b), in nm
METAL2_SIDE = 5
METAL2_END = 50
METAL2_SPACE = 210

SUPPLIES = ("VDD", "VSS")


class AccessError(TemplateError):
    """A pin that a router cannot reach with a Via1"""


def landings(x, y):
    """The two Metal1 boxes that hold a Via1 at (x, y): end caps across or along."""
    half = VIA // 2
    across = db.Box(x - half - END, y - half - SIDE, x + half + END, y + half + SIDE)
    along = db.Box(x - half - SIDE, y - half - END, x + half + SIDE, y + half + END)
    return across, along


def metal2_landings(x, y):
    """The two Metal2 pads that a router draws over a Via1 at (x, y): end caps across or along."""
    half = VIA // 2
    across = db.Box(x - half - METAL2_END, y - half - METAL2_SIDE, x + half + METAL2_END, y + half + METAL2_SIDE)
    along = db.Box(x - half - METAL2_SIDE, y - half - METAL2_END, x + half + METAL2_SIDE, y + half + METAL2_END)
    return across, along


def boxes_region(boxes, what):
    region = db.Region()
    for box in boxes:
        if not isinstance(box, db.Box) or box.empty():
            raise AccessError(f"{what} shape {box!r} is not a box")
        region.insert(box)
    region.merge()
    return region


def metal2_clear(x, y, metal2):
    """True when a Metal2 pad over (x, y), in either orientation, keeps its space to the cell's Metal2.

    Each pad is grown by the space as a square, which is stricter than the kit's rule at corners.
    """
    for pad in metal2_landings(x, y):
        keepout = db.Region(pad.enlarged(METAL2_SPACE, METAL2_SPACE))
        if (keepout & metal2).is_empty():
            return True
    return False


def via_sites(boxes, metal2=()):
    """Track crossings where a whole Via1 fits on the Metal1 of the given pin boxes and its Metal2 pad clears the cell's Metal2."""
    region = boxes_region(boxes, "pin")
    blockage = boxes_region(metal2, "Metal2")
    area = region.bbox()
    sites = []
    for k in range(area.left // TRACK_X, area.right // TRACK_X + 1):
        for j in range(area.bottom // TRACK_Y, area.top // TRACK_Y + 1):
            x, y = k * TRACK_X, j * TRACK_Y
            if not 0 < y < HEIGHT:
                continue
            if not any((db.Region(landing) - region).is_empty() for landing in landings(x, y)):
                continue
            if metal2_clear(x, y, blockage):
                sites.append((x, y))
    return sites


def check_pin_access(row):
    """Return the Via1 sites of every signal pin of a row cell, refusing a pin with none."""
    pins = getattr(row, "pin_boxes", None)
    if not isinstance(pins, dict):
        raise AccessError(f"{row!r} is not a row cell with pins")
    signals = {net: boxes for net, boxes in pins.items() if net not in SUPPLIES}
    if not signals:
        raise AccessError(f"{row.name}: no signal pins")
    metal2 = [shape.box if shape.is_box() else shape for shape in row.cell.shapes(row.layers["Metal2"]).each()]
    sites = {}
    for net, boxes in sorted(signals.items()):
        sites[net] = via_sites(boxes, metal2)
        if not sites[net]:
            raise AccessError(f"{row.name}: pin {net} holds no Via1 on a track crossing clear of Metal2")
    return sites
