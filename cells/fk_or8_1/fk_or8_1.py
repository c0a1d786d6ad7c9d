"""fk_or8_1 layout"""

import sys

from layout.access import TRACK_X, TRACK_Y
from layout.devices import COLUMN_HALF, CONT_TO_GATE, GATE_ENDCAP, Mos, Strip, contact_rows, poly_contact, via1
from layout.template import CONTACT, RowCell, TemplateError
from layout.wiring import HALF_BOX, input_pad, metal, poly, rail_strap

SITES = 15

# Keeper size in nm, chosen by the keeper sweep on the extracted cell (cells/fk_or8_1/sizing.md)
KEEPER_W = 1200
KEEPER_L = 450

# The keeper grows down from a fixed top and right from a fixed drain column, so a new
# size moves nothing else. These are the limits that the wiring around it allows.
KEEPER_W_RANGE = (400, 1200)
KEEPER_L_RANGE = (130, 600)

# Every pull-up channel ends here, within the pSD enclosure of a gate
PMOS_TOP = 3300

# Input strip columns, placed so that every input gate lies within 115 nm of a Metal1 track
S0 = 1050
PITCH = 510
MKN_PITCH = 570

# Keeper drain column, clear of the precharge drain column
MK_DRAIN = 2350

# The keeper gate runs under its drain column to a contact on its left. The input gate
# contacts sit 110 nm lower than in npg_or8_1 to leave room for the run above their pads.
KEEPER_RUN = (1900, 2030)


def place(row):
    x = {}

    # Draw the input strip between the keeper pull-down and the output pull-down. The last VSS
    # column keeps the height of the footer finger, so that MFb stays on the input pitch.
    strip = Strip(row, "n", S0 - MKN_PITCH)
    strip.column("mkn_k", [550]).gate("MKN", Mos(150))
    nets = ["VSS", "FOOT", "G", "FOOT", "G", "FOOT", "G", "FOOT", "G", "FOOT", "VSS"]
    gates = ["MFa"] + [f"MA{index}" for index in range(8)] + ["MFb"]
    for index, net in enumerate(nets):
        contacts = [1050] if net == "G" else [550]
        if index == len(nets) - 1:
            strip.column(f"s{index}", contacts, low=480, high=1280)
        else:
            strip.column(f"s{index}", contacts)
        if index < len(gates):
            strip.gate(gates[index], Mos(800))
    strip.gate("MZN", Mos(900)).column("z_n", [550, 890])
    x.update(strip.draw())
    if x["s0"] != S0 or x["s10"] != S0 + 10 * PITCH:
        raise TemplateError(f"{row.name}: input strip from {x['s0']} to {x['s10']} nm is off its tracks")

    # Draw the keeper inverter pull-up and the precharge over the left footer finger
    strip = Strip(row, "p", x["mkn_k"])
    strip.column("mkp_k", [3070]).gate("MKP", Mos(300, edge=PMOS_TOP), before=140)
    strip.column("mpg_vdd", [3070]).gate("MPG", Mos(600, edge=PMOS_TOP)).column("mpg_g", [3070])
    x.update(strip.draw())

    # Draw the output pull-up as two fingers over the right footer finger and the output pull-down
    strip = Strip(row, "p", x["s9"])
    z_rows = contact_rows(PMOS_TOP - 680, PMOS_TOP)
    strip.column("mzp_vdd_a", [3070]).gate("MZPa", Mos(680, edge=PMOS_TOP)).column("z_p", z_rows)
    strip.gate("MZPb", Mos(680, edge=PMOS_TOP)).column("mzp_vdd_b", z_rows)
    x.update(strip.draw())
    x["z_rows"] = z_rows

    for name in ("MKP", "MPG", "MZPb"):
        below = {"MKP": "MKN", "MPG": "MFa", "MZPb": "MZN"}[name]
        if x[name] != x[below]:
            raise TemplateError(f"{row.name}: {name} at {x[name]} nm is not over {below} at {x[below]} nm")
    x.update(draw_keeper(row))
    return x


def draw_keeper(row):
    """Draw MK from its drain column, with a contact column of its own on each side."""
    width, length = KEEPER_W, KEEPER_L
    if not KEEPER_W_RANGE[0] <= width <= KEEPER_W_RANGE[1] or not KEEPER_L_RANGE[0] <= length <= KEEPER_L_RANGE[1]:
        raise TemplateError(f"{row.name}: keeper W/L {width}/{length} nm is outside the range that the layout holds")
    bottom = PMOS_TOP - width
    gate = MK_DRAIN + CONTACT // 2 + CONT_TO_GATE
    source = gate + length + CONT_TO_GATE + CONTACT // 2
    row.box("Activ", MK_DRAIN - COLUMN_HALF, bottom, source + COLUMN_HALF, PMOS_TOP)
    row.box("GatPoly", gate, KEEPER_RUN[0], gate + length, PMOS_TOP + GATE_ENDCAP)
    rows = contact_rows(bottom, PMOS_TOP)
    for column in (MK_DRAIN, source):
        for contact in rows:
            row.box("Cont", column - CONTACT // 2, contact, column + CONTACT // 2, contact + CONTACT)
    return {"MK": gate, "mk_g": MK_DRAIN, "mk_vdd": source, "mk_rows": rows}


# Wiring heights in nm (contact bottoms and Metal1 tracks)
FOOT_BUS = (440, 600)
G_BUS = (1050, 1210)
A_CONTACT = 1490
A_PAD = (1440, 1965)
GATE_CONTACT = 1520
MKN_CONTACT_Y = 1420
G_TRACK = (2145, 2305)
K_TRACK = (2650, 2810)
G_TOP = (3070, 3230)
Z_TRACK = (1910, 2070)
MZP_BAR = (2310, 2440)
CLK_VIA = 2520
PIN_Y = 4 * TRACK_Y
STRAP_TOP = PMOS_TOP - 20
CLK_PAD = (1470, 1800)

# Gate contacts beside their poly, clear of the straps next to them
MKN_CONTACT_X = 830
CLK_LEFT_X = 1320
CLK_RIGHT_X = 5865
CLK_RISER = 5800
MZN_CONTACT_X = 6345
K_PAD_X = MK_DRAIN - 420






def wire(row, x):
    # Supply straps
    rail_strap(row, x["s0"], 550, True)
    rail_strap(row, x["s10"], 550, True)
    for name in ("mpg_vdd", "mzp_vdd_a"):
        rail_strap(row, x[name], G_TOP[0], False)
    rail_strap(row, x["mzp_vdd_b"], x["z_rows"][0], False)
    rail_strap(row, x["mk_vdd"], x["mk_rows"][0], False)

    # Tie the footer fingers and the input sources together below the strip
    foot = [x[f"s{index}"] for index in (1, 3, 5, 7, 9)]
    for column in foot:
        metal(row, column - 130, FOOT_BUS[0], column + 130, 710)
    metal(row, foot[0] - 130, FOOT_BUS[0], foot[-1] + 130, FOOT_BUS[1])
    row.label("FOOT", x["s5"], (FOOT_BUS[0] + FOOT_BUS[1]) // 2)

    # Collect G over the strip from the keeper inverter gate to the output inverter gate
    metal(row, MKN_CONTACT_X - 80, G_BUS[0], MZN_CONTACT_X + 55, G_BUS[1])
    row.label("G", x["s4"], (G_BUS[0] + G_BUS[1]) // 2)

    # Bring the input gates up to their pins
    for index in range(8):
        gate = x[f"MA{index}"]
        poly(row, gate - 65, 1280, gate + 65, A_CONTACT)
        row.box("Cont", gate - 80, A_CONTACT, gate + 80, A_CONTACT + 160)
        poly(row, gate - 150, A_CONTACT - 70, gate + 150, A_CONTACT + 230)
        left, right = input_pad(gate)
        row.pin(f"A{index}", left, A_PAD[0], right, A_PAD[1], "input")

    # Join K from both keeper inverter drains in one strap at the cell's left edge
    k = x["mkn_k"]
    metal(row, k - 80, 500, k + 80, STRAP_TOP)
    row.label("K", k, 1200)

    # Join the keeper inverter gates and contact them from G
    mkn = x["MKN"]
    poly(row, mkn - 65, 810, mkn + 65, 2820)
    poly_contact(row, MKN_CONTACT_X, MKN_CONTACT_Y, "along")
    metal(row, MKN_CONTACT_X - 80, G_BUS[0], MKN_CONTACT_X + 80, G_TRACK[1])

    # Run G above the input pins to the keeper drain, and over the keeper back to the precharge drain
    metal(row, MKN_CONTACT_X - 80, G_TRACK[0], MK_DRAIN + 80, G_TRACK[1])
    metal(row, MK_DRAIN - 130, G_TRACK[0], MK_DRAIN + 130, STRAP_TOP)
    metal(row, x["mpg_g"] - 130, G_TOP[0], MK_DRAIN + 130, G_TOP[1])

    # Join the left footer finger to the precharge gate and contact it beside the G strap
    mfa = x["MFa"]
    poly(row, mfa - 65, 1460, mfa + 65, 2520)
    poly_contact(row, CLK_LEFT_X, GATE_CONTACT, "along")
    metal(row, CLK_LEFT_X - 145, CLK_PAD[0], CLK_LEFT_X + 145, CLK_PAD[1])
    via1(row, CLK_LEFT_X, GATE_CONTACT + 80)

    # Contact the keeper gate beside its drain column and feed K to it
    mk = x["MK"]
    poly(row, K_PAD_X - 65, KEEPER_RUN[0], mk + KEEPER_L, KEEPER_RUN[1])
    poly(row, K_PAD_X - 65, KEEPER_RUN[0], K_PAD_X + 65, K_TRACK[0])
    poly_contact(row, K_PAD_X, K_TRACK[0], "along")
    metal(row, k - 80, K_TRACK[0], K_PAD_X + 80, K_TRACK[1])

    # Contact the right footer finger and widen it into the clock pin
    mfb = x["MFb"]
    poly(row, mfb - 65, 1460, mfb + 65, 1750)
    poly_contact(row, CLK_RIGHT_X, GATE_CONTACT, "along")
    track = round(CLK_RIGHT_X / TRACK_X) * TRACK_X
    row.pin("CLK", track - HALF_BOX[0], PIN_Y - HALF_BOX[1], CLK_RISER + 80, PIN_Y + HALF_BOX[1], "input")
    metal(row, CLK_RISER - 80, GATE_CONTACT, CLK_RISER + 80, CLK_VIA + 145)
    via1(row, CLK_RISER - 20, CLK_VIA, "along", "along")

    # Carry the clock between both footer contacts on Metal2, above the input pins' Via1 sites
    row.box("Metal2", CLK_LEFT_X - 145, GATE_CONTACT + 80 - 100, CLK_LEFT_X + 145, CLK_VIA + 100)
    row.box("Metal2", CLK_LEFT_X - 145, CLK_VIA - 100, CLK_RISER + 80, CLK_VIA + 100)

    # Join both output pull-up gates below their drain and contact the output pull-down gate from G,
    # with the strap up from G offset to keep its space to Z
    mzn = x["MZN"]
    poly(row, x["MZPa"] - 65, MZP_BAR[0], mzn + 65, MZP_BAR[1])
    poly(row, x["MZPa"] - 65, MZP_BAR[0], x["MZPa"] + 65, 2520)
    poly(row, mzn - 65, 1560, mzn + 65, 2520)
    poly_contact(row, MZN_CONTACT_X, GATE_CONTACT, "along")
    metal(row, MZN_CONTACT_X - 105, G_BUS[0], MZN_CONTACT_X + 55, GATE_CONTACT + 210)

    # Strap Z from both drains and widen it into the output pin
    z, z_top = x["z_n"], x["z_p"]
    metal(row, z - 80, 500, z + 80, 1100)
    metal(row, z - 55, 1000, z + 105, Z_TRACK[1])
    metal(row, z_top - 80, Z_TRACK[0], z + 105, Z_TRACK[1])
    metal(row, z_top - 80, Z_TRACK[0], z_top + 80, STRAP_TOP)
    track = round(z / TRACK_X) * TRACK_X
    row.pin("Z", z - 55, PIN_Y - HALF_BOX[1], track + HALF_BOX[0], PIN_Y + HALF_BOX[1], "output")


def build():
    row = RowCell("fk_or8_1", SITES * 0.48)
    x = place(row)
    wire(row, x)
    return row


if __name__ == "__main__":
    build().write(sys.argv[1])
