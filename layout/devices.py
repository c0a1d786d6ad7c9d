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

