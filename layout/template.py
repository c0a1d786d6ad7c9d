"""Row template for SG13G2 cells"""

import klayout.db as db

DBU = 0.001
GRID = 5
HEIGHT = 3780
SITE = 480
RAIL = 440

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Via1": (19, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}

# Values read from the kit's sg13g2_inv_1, in nm
NWELL_Y = (1750, 4170)
NWELL_OVERHANG = 240
PSD_OVERHANG = 70
PSD_PMOS_Y = (1760, 3600)
PSD_TIE_Y = (-180, 180)
SUBSTRATE_TIE_Y = (-150, 150)
WELL_TIE_Y = (3630, 3930)
TIE_CONTACT_X = 160
TIE_CONTACT_Y = (-80, 3700)
CONTACT = 160


class TemplateError(ValueError):
    """A cell that the row template cannot hold"""


def nm(value_um):
    """Convert micrometres to whole nanometres on the 5 nm grid."""
    value = round(value_um * 1000)
    if value % GRID:
        raise TemplateError(f"{value_um} um is off the {GRID} nm grid")
    return value


class RowCell:
    """One cell on the kit's CoreSite row, drawn in nanometres."""

    def __init__(self, name, width_um):
        if not isinstance(name, str) or not name.isidentifier():
            raise TemplateError(f"cell name {name!r} is not a plain identifier")
        width = round(width_um * 1000)
        if width <= 0:
            raise TemplateError(f"width {width_um} um must be positive")
        if width % SITE:
            raise TemplateError(f"width {width_um} um is not a whole number of {SITE / 1000} um sites")
        self.name = name
        self.width = width
        self.sites = width // SITE
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}
        self.pins = {}
        self.pin_boxes = {}
        self._draw_frame()

    def box(self, layer, left, bottom, right, top):
        """Draw a rectangle in nm, refusing empty or off-grid boxes."""
        for value in (left, bottom, right, top):
            if value % GRID:
                raise TemplateError(f"{self.name}: coordinate {value} nm is off the {GRID} nm grid")
        if right <= left or top <= bottom:
            raise TemplateError(f"{self.name}: empty {layer} box {left} {bottom} {right} {top}")
        shape = db.Box(left, bottom, right, top)
        self.cell.shapes(self.layers[layer]).insert(shape)
        return shape

    def pin(self, net, left, bottom, right, top, direction):
        """Draw a Metal1 pin with its label in the top cell."""
        if direction not in ("input", "output", "inout"):
            raise TemplateError(f"{self.name}: pin {net} has direction {direction!r}")
        self.box("Metal1", left, bottom, right, top)
        self.pin_boxes.setdefault(net, []).append(self.box("Metal1.pin", left, bottom, right, top))
        text = db.Text(net, db.Trans((left + right) // 2 // GRID * GRID, (bottom + top) // 2 // GRID * GRID))
        self.cell.shapes(self.layers["Metal1.text"]).insert(text)
        self.pins.setdefault(net, direction)

    def label(self, net, x, y):
        """Name an inner net with a Metal1 text that is not a pin."""
        text = db.Text(net, db.Trans(x // GRID * GRID, y // GRID * GRID))
        self.cell.shapes(self.layers["Metal1.text"]).insert(text)

    def _draw_frame(self):
        width = self.width

        # Draw rails and supply pins
        self.pin("VSS", 0, -RAIL // 2, width, RAIL // 2, "inout")
        self.pin("VDD", 0, HEIGHT - RAIL // 2, width, HEIGHT + RAIL // 2, "inout")

        # Draw well and implants
        self.box("NWell", -NWELL_OVERHANG, NWELL_Y[0], width + NWELL_OVERHANG, NWELL_Y[1])
        self.box("pSD", -PSD_OVERHANG, PSD_PMOS_Y[0], width + PSD_OVERHANG, PSD_PMOS_Y[1])
        self.box("pSD", -PSD_OVERHANG, PSD_TIE_Y[0], width + PSD_OVERHANG, PSD_TIE_Y[1])

        # Draw substrate and well ties
        self.box("Activ", 0, SUBSTRATE_TIE_Y[0], width, SUBSTRATE_TIE_Y[1])
        self.box("Activ", 0, WELL_TIE_Y[0], width, WELL_TIE_Y[1])
        for site in range(self.sites):
            left = site * SITE + TIE_CONTACT_X
            for bottom in TIE_CONTACT_Y:
                self.box("Cont", left, bottom, left + CONTACT, bottom + CONTACT)

        # Draw cell boundary
        self.box("prBoundary", 0, 0, width, HEIGHT)

    def write(self, path):
        """Write the cell as GDS, creating the folder if needed."""
        import os

        folder = os.path.dirname(path)
        if folder:
            os.makedirs(folder, exist_ok=True)
        self.layout.write(path)
