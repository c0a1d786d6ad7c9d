"""dlyhf4_1 layout"""

import sys

from layout.devices import Mos, Strip, contact_rows
from layout.template import CONTACT, RowCell, TemplateError
from layout.wiring import metal, poly, rail_strap

SITES = 10

# Channel lengths of the middle stages in nm. They move the output column, which must still
# land on the Metal1 track at x = 4.32 um.
LONG_2 = 1000
LONG_3 = 400

# Every pull-up channel ends at this height, within the pSD enclosure of a gate
PMOS_TOP = 3300

# The first drain column sits as far left as the pSD overhang of the row allows, which puts
# the input gate 35 nm right of the Metal1 track at x = 0.48 um. The gap between the pairs
# puts the output column under the landing at x = 4.32 um.
N1 = 260
PAIR_GAP = 655

# Wiring heights in nm. Each drain between two stages splits into a lower and an upper
# lane around the middle one, so the wire into the next gate crosses it on Metal1.
A_PIN = (1575, 1785)
A_PIN_RIGHT = 770
LANES_1 = ((1235, 1395), (1965, 2125))
LANES_2 = ((1290, 1450), (1980, 2140))
N2_LANE = (1640, 1800)
GATE_CONTACT_1 = 1600
GATE_CONTACT_2 = N2_LANE[0]
X_LANDING = (4135, 4425)

# Contact rows in nm. The second source column keeps its contacts clear of the lanes above
# and below it.
N_ROW = [610]
P_ROWS_S34 = [2370, 2720, 3070]


def place(row):
    x = {}

    # Draw the first pair, the input inverter and the first long stage around a shared supply column.
    # The narrow stage sits 140 nm from the taller contact columns on both sides.
    nmos = Strip(row, "n", N1)
    nmos.column("n1", N_ROW).gate("MN1", Mos(420), after=140)
    nmos.column("s12", N_ROW).gate("MN2", Mos(160, LONG_2)).column("n2", [550])
    pmos = Strip(row, "p", N1)
    pmos.column("n1", contact_rows(PMOS_TOP - 420, PMOS_TOP)).gate("MP1", Mos(420, edge=PMOS_TOP))
    p_rows_2 = contact_rows(PMOS_TOP - 500, PMOS_TOP)
    pmos.column("s12", p_rows_2).gate("MP2", Mos(500, LONG_2, edge=PMOS_TOP), before=140, after=140)
    pmos.column("n2", p_rows_2)
    x.update(aligned(row, nmos.draw(), pmos.draw()))

    # Draw the second pair, the short long stage and the output inverter
    left = x["n2"] + PAIR_GAP
    nmos = Strip(row, "n", left)
    nmos.column("n3", [550]).gate("MN3", Mos(300, LONG_3))
    nmos.column("s34", [550, 890]).gate("MN4", Mos(740)).column("x", contact_rows(480, 1220))
    pmos = Strip(row, "p", left)
    p_rows_3 = contact_rows(PMOS_TOP - 700, PMOS_TOP)
    pmos.column("n3", p_rows_3).gate("MP3", Mos(700, LONG_3, edge=PMOS_TOP))
    p_rows_x = contact_rows(PMOS_TOP - 1120, PMOS_TOP)
    pmos.column("s34", P_ROWS_S34).gate("MP4", Mos(1120, edge=PMOS_TOP)).column("x", p_rows_x)
    x.update(aligned(row, nmos.draw(), pmos.draw()))
    x["p_rows"] = {"s12": p_rows_2, "n2": p_rows_2, "n3": p_rows_3, "s34": P_ROWS_S34, "x": p_rows_x}
    return x


def aligned(row, nmos, pmos):
    """Positions of a pair whose pull-down and pull-up gates share one poly line each."""
    for name in nmos:
        if name.startswith("M"):
            twin = "MP" + name[2:]
            if pmos.get(twin) != nmos[name]:
                raise TemplateError(f"{row.name}: {name} at {nmos[name]} nm is not under {twin} at {pmos.get(twin)} nm")
        elif pmos.get(name) != nmos[name]:
            raise TemplateError(f"{row.name}: column {name} differs between the bands")
    return {name: value for name, value in nmos.items() if not name.startswith("MN")} | {
        "G" + name[2:]: value for name, value in nmos.items() if name.startswith("MN")}


def join_gate(row, x, length, bottom, top):
    """Run a gate's poly across the band between its two channels."""
    poly(row, x - length // 2, bottom, x + length // 2, top)


def split_drain(row, x, lanes, bottom, top):
    """Strap a drain column up and down to its two lanes, leaving the band between them free."""
    metal(row, x - 80, bottom, x + 80, lanes[0][1])
    metal(row, x - 80, lanes[1][0], x + 80, top)


def top_of(rows):
    return rows[-1] + CONTACT + 50


def wire(row, x):
    p_rows = x["p_rows"]

    # Supply straps
    rail_strap(row, x["s12"], N_ROW[0], True)
    rail_strap(row, x["s12"], p_rows["s12"][0], False)
    rail_strap(row, x["s34"], 890, True)
    rail_strap(row, x["s34"], p_rows["s34"][0], False)

    # Join each gate across the middle band
    join_gate(row, x["G1"], 130, 1080, 2700)
    join_gate(row, x["G2"], LONG_2, 820, 2620)
    join_gate(row, x["G3"], LONG_3, 960, 2420)
    join_gate(row, x["G4"], 130, 1400, 2000)

    # Contact the input gate and widen it into the pin over the track at x = 0.48 um
    g1 = x["G1"]
    poly(row, g1 - 150, GATE_CONTACT_1 - 70, g1 + 150, GATE_CONTACT_1 + CONTACT + 70)
    row.box("Cont", g1 - 80, GATE_CONTACT_1, g1 + 80, GATE_CONTACT_1 + CONTACT)
    row.pin("A", 335, A_PIN[0], A_PIN_RIGHT, A_PIN[1], "input")

    # Carry n1 in two lanes around the input pin to a contact on the first long gate
    split_drain(row, x["n1"], LANES_1, N_ROW[0] - 50, top_of(contact_rows(PMOS_TOP - 420, PMOS_TOP)))
    g2 = x["G2"]
    for lane in LANES_1:
        metal(row, x["n1"] - 80, lane[0], g2 + 80, lane[1])
    metal(row, g2 - 80, LANES_1[0][0], g2 + 80, LANES_1[1][1])
    row.box("Cont", g2 - 80, GATE_CONTACT_1, g2 + 80, GATE_CONTACT_1 + CONTACT)

    # Strap n2 and carry it between the lanes of n3 to a contact on the second long gate
    n2, g3 = x["n2"], x["G3"]
    metal(row, n2 - 80, 500, n2 + 80, top_of(p_rows["n2"]))
    metal(row, n2 - 80, N2_LANE[0], g3 + 130, N2_LANE[1])
    row.box("Cont", g3 - 80, GATE_CONTACT_2, g3 + 80, GATE_CONTACT_2 + CONTACT)

    # Carry n3 in two lanes to a contact on the output gate, beside its poly
    n3, contact = x["n3"], x["s34"] + 140
    split_drain(row, n3, LANES_2, 500, top_of(p_rows["n3"]))
    for lane in LANES_2:
        metal(row, n3 - 80, lane[0], contact + 80, lane[1])
    metal(row, contact - 80, LANES_2[0][0], contact + 80, LANES_2[1][1])
    poly(row, contact - 150, GATE_CONTACT_2 - 70, x["G4"] + 65, GATE_CONTACT_2 + CONTACT + 70)
    row.box("Cont", contact - 80, GATE_CONTACT_2, contact + 80, GATE_CONTACT_2 + CONTACT)

    # Strap X and widen it over the track at x = 4.32 um
    out = x["x"]
    if X_LANDING[0] != out - 80:
        raise TemplateError(f"{row.name}: output column at {out} nm misses the landing at x = 4.32 um")
    row.pin("X", X_LANDING[0], 500, X_LANDING[1], top_of(p_rows["x"]), "output")


def build():
    row = RowCell("dlyhf4_1", SITES * 0.48)
    x = place(row)
    wire(row, x)
    return row


if __name__ == "__main__":
    build().write(sys.argv[1])
