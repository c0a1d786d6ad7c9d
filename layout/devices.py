"""Transistor stages on the row template"""

from dataclasses import dataclass

from layout.template import CONTACT, HEIGHT, TemplateError

# Rule values in nm (SG13G2 layout rules: Activ, GatPoly, Cont, Metal1)
ACTIV_SPACE = 210
CONT_SPACE = 180
CONT_IN_ACTIV = 70
CONT_TO_GATE = 110
GATE_ENDCAP = 180
M1_ENDCAP = 50
POLY_IN_CONT = 70

# Device bands: NMOS grow down from NMOS_TOP, PMOS up from PMOS_BOTTOM
NMOS_TOP = 1310
PMOS_BOTTOM = 2060
NMOS_LOWEST = 360
PMOS_HIGHEST = 3420

# Gate contacts and the wires that feed them run in the band between the devices
GATE_CONTACT_Y = 1605
GATE_PAD_Y = (GATE_CONTACT_Y - POLY_IN_CONT, GATE_CONTACT_Y + CONTACT + POLY_IN_CONT)


@dataclass(frozen=True)
class Inverter:
    wn: int
    wp: int
    length: int = 130

    @property
    def span(self):
        return 2 * (CONT_IN_ACTIV + CONTACT + CONT_TO_GATE) + self.length


def contact_rows(low, high):
    """Bottom edges of contacts spread evenly over an Activ edge range."""
    inner_low = low + CONT_IN_ACTIV
    inner_high = high - CONT_IN_ACTIV
    count = (inner_high - inner_low + CONT_SPACE) // (CONTACT + CONT_SPACE)
    if count < 1:
        raise TemplateError(f"Activ from {low} to {high} nm is too narrow for a contact")
    if count == 1:
        return [(inner_low + inner_high - CONTACT) // 2 // 5 * 5]
    pitch = (inner_high - inner_low - CONTACT) / (count - 1)
    return [inner_low + round(index * pitch / 5) * 5 for index in range(count)]


def draw_inverter_chain(row, stages, left):
    """Draw inverters in a row, each feeding the next through Metal1.

    Each stage is S-G-D from left to right on its own Activ. The gate contact sits in the
    middle band above the source column, where the source straps leave room, so the wire
    from the previous drain crosses no other Metal1.
    Returns per stage the gate pad box and the drain strip box, in nm.
    """
    placed = []
    for index, stage in enumerate(stages):
        nmos_low = NMOS_TOP - stage.wn
        pmos_high = PMOS_BOTTOM + stage.wp
        if nmos_low < NMOS_LOWEST or pmos_high > PMOS_HIGHEST:
            raise TemplateError(f"{row.name}: stage {index} W {stage.wn}/{stage.wp} nm does not fit the row")
        right = left + stage.span
        if left < ACTIV_SPACE // 2 or right > row.width - ACTIV_SPACE // 2:
            raise TemplateError(f"{row.name}: stage {index} from {left} to {right} nm is past the cell edge margin")
        source_x = left + CONT_IN_ACTIV
        gate_x = source_x + CONTACT + CONT_TO_GATE
        drain_x = gate_x + stage.length + CONT_TO_GATE

        # Draw diffusion and gate
        row.box("Activ", left, nmos_low, right, NMOS_TOP)
        row.box("Activ", left, PMOS_BOTTOM, right, pmos_high)
        row.box("GatPoly", gate_x, nmos_low - GATE_ENDCAP, gate_x + stage.length, pmos_high + GATE_ENDCAP)

        # Draw source and drain contacts
        nmos_rows = contact_rows(nmos_low, NMOS_TOP)
        pmos_rows = contact_rows(PMOS_BOTTOM, pmos_high)
        for column in (source_x, drain_x):
            for bottom in nmos_rows + pmos_rows:
                row.box("Cont", column, bottom, column + CONTACT, bottom + CONTACT)

        # Strap sources to the rails
        row.box("Metal1", source_x, 0, source_x + CONTACT, nmos_rows[-1] + CONTACT + M1_ENDCAP)
        row.box("Metal1", source_x, pmos_rows[0] - M1_ENDCAP, source_x + CONTACT, HEIGHT)

        # Join both drains
        drain = (drain_x, nmos_rows[0] - M1_ENDCAP, drain_x + CONTACT, pmos_rows[-1] + CONTACT + M1_ENDCAP)
        row.box("Metal1", *drain)

        # Contact the gate over the source column
        row.box("GatPoly", source_x - POLY_IN_CONT, GATE_PAD_Y[0], gate_x, GATE_PAD_Y[1])
        row.box("Cont", source_x, GATE_CONTACT_Y, source_x + CONTACT, GATE_CONTACT_Y + CONTACT)
        pad = (source_x - M1_ENDCAP, GATE_CONTACT_Y, source_x + CONTACT + M1_ENDCAP, GATE_CONTACT_Y + CONTACT)
        row.box("Metal1", *pad)

        # Feed this gate from the previous drain
        if placed:
            previous_drain = placed[-1]["drain"]
            row.box("Metal1", previous_drain[0], GATE_CONTACT_Y, pad[2], GATE_CONTACT_Y + CONTACT)

        placed.append({"pad": pad, "drain": drain, "left": left, "right": right})
        left = right + ACTIV_SPACE
    return placed



# Shared-diffusion strips, for cells that pack many devices in one band
NMOS_CHANNEL_BOTTOM = 480
PMOS_CHANNEL_TOP = 3300
CONT_TO_GATE_NOTCH = 140
ACTIV_EXTENSION = 230
COLUMN_HALF = CONTACT // 2 + CONT_IN_ACTIV
POLY_PAD_HALF = CONTACT // 2 + POLY_IN_CONT
VIA = 190
VIA_M1_SIDE = 10
VIA_M1_END = 50
VIA_M2_SIDE = 5
VIA_M2_END = 50


@dataclass(frozen=True)
class Mos:
    """One finger: channel width and length in nm, and where its channel sits."""

    width: int
    length: int = 130
    edge: int | None = None

    def channel(self, band):
        if band == "n":
            bottom = NMOS_CHANNEL_BOTTOM if self.edge is None else self.edge
            return bottom, bottom + self.width
        top = PMOS_CHANNEL_TOP if self.edge is None else self.edge
        return top - self.width, top


class Strip:
    """Transistors of one band sharing source and drain columns, laid out left to right.

    Add columns and gates in turn with column() and gate(), starting and ending with a
    column, then call draw(). A column lists the bottom edges of its contacts. A gate sits
    CONT_TO_GATE from a contact column of the same height as its channel, and
    CONT_TO_GATE_NOTCH from a taller one, so that the poly keeps its space to the wider
    diffusion. Positions in nm are in `x` by name after draw().
    """

    def __init__(self, row, band, left):
        if band not in ("n", "p"):
            raise TemplateError(f"{row.name}: band {band!r} is neither 'n' nor 'p'")
        self.row = row
        self.band = band
        self.left = left
        self.parts = []
        self.x = {}

    def column(self, name, contacts, low=None, high=None):
        if self.parts and self.parts[-1][0] == "column":
            raise TemplateError(f"{self.row.name}: column {name} follows another column")
        self.parts.append(("column", name, sorted(contacts), low, high))
        return self

    def gate(self, name, mos, before=None, after=None, drawn=True):
        """Add a gate; one not drawn keeps its place for draw_gate() elsewhere."""
        if not self.parts or self.parts[-1][0] != "column":
            raise TemplateError(f"{self.row.name}: gate {name} does not follow a column")
        self.parts.append(("gate", name, mos, before, after, drawn))
        return self

    def _column_extent(self, index):
        _, name, contacts, low, high = self.parts[index]
        spans = []
        for neighbour in (index - 1, index + 1):
            if 0 <= neighbour < len(self.parts):
                spans.append(self.parts[neighbour][2].channel(self.band))
        spans += [(bottom - CONT_IN_ACTIV, bottom + CONTACT + CONT_IN_ACTIV) for bottom in contacts]
        bottom = min(span[0] for span in spans) if low is None else low
        top = max(span[1] for span in spans) if high is None else high
        return bottom, top

    def draw(self):
        row = self.row
        if not self.parts or self.parts[-1][0] != "column":
            raise TemplateError(f"{row.name}: a strip must end with a column")
        extents = {index: self._column_extent(index) for index, part in enumerate(self.parts) if part[0] == "column"}

        # Place columns and gates
        x = self.left
        positions = []
        for index, part in enumerate(self.parts):
            if part[0] == "gate":
                mos = part[2]
                channel = mos.channel(self.band)
                before = CONT_TO_GATE if within(extents[index - 1], channel) else CONT_TO_GATE_NOTCH
                after = CONT_TO_GATE if within(extents[index + 1], channel) else CONT_TO_GATE_NOTCH
                if part[3] is not None:
                    if part[3] < before:
                        raise TemplateError(f"{row.name}: gate {part[1]} set {part[3]} nm from its contact, below {before} nm")
                    before = part[3]
                if part[4] is not None:
                    if part[4] < after:
                        raise TemplateError(f"{row.name}: gate {part[1]} set {part[4]} nm from its contact, below {after} nm")
                    after = part[4]
                gate = x + CONTACT // 2 + before + mos.length // 2
                positions.append(gate)
                x = gate + mos.length // 2 + after + CONTACT // 2
            else:
                positions.append(x)
        for part, position in zip(self.parts, positions):
            self.x[part[1]] = position

        # Draw diffusion, gates and contacts
        for index, (part, position) in enumerate(zip(self.parts, positions)):
            if part[0] == "column":
                bottom, top = extents[index]
                row.box("Activ", position - COLUMN_HALF, bottom, position + COLUMN_HALF, top)
                for contact in part[2]:
                    row.box("Cont", position - CONTACT // 2, contact, position + CONTACT // 2, contact + CONTACT)
            elif part[5]:
                draw_gate(row, self.band, positions[index - 1], position, positions[index + 1], part[2])
        return self.x

    @property
    def right(self):
        return self.x[self.parts[-1][1]]


def within(column, channel):
    """True when a contact column stays inside the height of a channel beside it."""
    return channel[0] <= column[0] and column[1] <= channel[1]


def draw_gate(row, band, left, x, right, mos):
    """Draw one channel between two contact columns and its gate poly.

    The channel reaches ACTIV_EXTENSION past the poly on both sides even where it is
    taller than the column beside it.
    """
    bottom, top = mos.channel(band)
    half = mos.length // 2
    row.box("Activ", min(left, x - half - ACTIV_EXTENSION), bottom, max(right, x + half + ACTIV_EXTENSION), top)
    row.box("GatPoly", x - half, bottom - GATE_ENDCAP, x + half, top + GATE_ENDCAP)


def poly_contact(row, x, y, metal="across"):
    """Contact a gate at (x, contact bottom y): poly pad, contact and a Metal1 pad.

    The Metal1 pad takes its end caps across (left and right) or along (above and below).
    """
    row.box("Cont", x - CONTACT // 2, y, x + CONTACT // 2, y + CONTACT)
    row.box("GatPoly", x - POLY_PAD_HALF, y - POLY_IN_CONT, x + POLY_PAD_HALF, y + CONTACT + POLY_IN_CONT)
    if metal == "across":
        return row.box("Metal1", x - CONTACT // 2 - M1_ENDCAP, y, x + CONTACT // 2 + M1_ENDCAP, y + CONTACT)
    return row.box("Metal1", x - CONTACT // 2, y - M1_ENDCAP, x + CONTACT // 2, y + CONTACT + M1_ENDCAP)


def via1(row, x, y, metal1="across", metal2="across"):
    """Draw a Via1 centred at (x, y) with its Metal1 and Metal2 enclosures."""
    half = VIA // 2
    row.box("Via1", x - half, y - half, x + half, y + half)
    for layer, side, end, orientation in (("Metal1", VIA_M1_SIDE, VIA_M1_END, metal1), ("Metal2", VIA_M2_SIDE, VIA_M2_END, metal2)):
        if orientation == "across":
            row.box(layer, x - half - end, y - half - side, x + half + end, y + half + side)
        else:
            row.box(layer, x - half - side, y - half - end, x + half + side, y + half + end)
