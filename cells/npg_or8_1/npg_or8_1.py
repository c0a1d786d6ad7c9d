"""npg_or8_1 layout"""

import sys

from layout.access import TRACK_X, TRACK_Y
from layout.devices import Mos, Strip, draw_gate, poly_contact, via1
from layout.template import RowCell
from layout.wiring import HALF_BOX, input_pad, metal, poly, rail_strap

SITES = 30

# Mc grows upward from a fixed bottom edge, so a wider Mc moves nothing else. Its top
# must stay below 3.3 um to keep the pSD enclosure of its gate.
MC_WIDTH = 1200
MC_BOTTOM = 2060

# Mn keeps its slot in the pulse generator strip but is drawn in a block of its own
MN = Mos(300)

# Mp2 grows down from the top of the band, and its gate contact sits below its channel
MP2_WIDTH = 900

# NK keeps its source strap clear of the K pad over its gate
NK_LENGTH = 400

# Input strip columns
S1_LEFT = 570
PITCH = 510


def place(row):
    x = {}

    # Draw the input strip with the first delay stage at its right end
    strip = Strip(row, "n", S1_LEFT)
    nets = ["VSS", "FOOT", "G", "FOOT", "G", "FOOT", "G", "FOOT", "G", "FOOT", "VSS"]
    gates = ["MFa"] + [f"MA{index}" for index in range(8)] + ["MFb"]
    for index, net in enumerate(nets):
        strip.column(f"s{index}", [1050] if net == "G" else [550])
        if index < len(gates):
            strip.gate(gates[index], Mos(800))
    strip.gate("MDN1", Mos(420)).column("n1", [550])
    x.update(strip.draw())

    # Draw the precharge device over the left footer finger
    strip = Strip(row, "p", x["s0"])
    strip.column("mpg_g", [2900]).gate("MPG", Mos(600)).column("mpg_vdd", [2900])
    x.update(strip.draw())

    # Draw the first stage pull-up over its pull-down
    strip = Strip(row, "p", x["s10"])
    strip.column("mdp1_vdd", [3070]).gate("MDP1", Mos(640), before=140).column("n1p", [2730, 3070])
    x.update(strip.draw())

    # Draw the second and third stages around a shared supply column
    strip = Strip(row, "n", x["n1"] + PITCH)
    strip.column("n2", [550]).gate("MDN2", Mos(420)).column("inv23_vss", [550])
    strip.gate("MDN3", Mos(420)).column("n3", [550])
    x.update(strip.draw())
    strip = Strip(row, "p", x["n2"])
    strip.column("n2p", [2730, 3070]).gate("MDP2", Mos(640)).column("inv23_vdd", [2730, 3070])
    strip.gate("MDP3", Mos(640)).column("n3p", [2730, 3070])
    x.update(strip.draw())

    # Draw the last stage, the pulse generator, the evaluation pull-down of F and the keeper inverter
    strip = Strip(row, "n", x["n3"] + PITCH)
    strip.column("p_n", [550, 890]).gate("MDN4", Mos(740)).column("inv4_vss", [550])
    strip.gate("MN", MN, drawn=False).column("npg_u", [550]).gate("MR", Mos(300))
    strip.column("npg_vss2", [430]).gate("MN2a", Mos(600)).column("mn2_f", [700])
    strip.gate("MN2b", Mos(600)).column("mn2_vss", [700]).gate("MKN", Mos(150)).column("mkn_k", [515])
    x.update(strip.draw())
    strip = Strip(row, "p", x["p_n"])
    strip.column("p_p", [2290, 2630, 2970]).gate("MDP4", Mos(1120)).column("mdp4_vdd", [2730, 3070])
    strip.gate("MPC", Mos(1200, edge=3300)).column("npg_c", [], low=2100, high=3260)
    strip.gate("MC", Mos(MC_WIDTH, edge=MC_BOTTOM + MC_WIDTH)).column("mc_u", [2170])
    x.update(strip.draw())

    # Draw the clocked output keeper and the output pull-down in one strip
    strip = Strip(row, "n", x["mkn_k"] + PITCH)
    strip.column("mnk_f", [515]).gate("MNC", Mos(150)).column("nk_mid", [])
    strip.gate("MNK", Mos(150, NK_LENGTH), after=180).column("mnk_vss", [550, 890])
    strip.gate("MZN", Mos(900)).column("z_n", [550, 890])
    x.update(strip.draw())

    # Draw PK, Mp2 and the keeper pull-up; mpk_vdd is the VDD-side contact of PK and serves PK alone.
    # PK's spacing is given explicitly, so that its contact does not decide where the strip's devices sit.
    strip = Strip(row, "p", x["mc_u"] + PITCH)
    strip.column("mpk_vdd", [3080]).gate("MPK", Mos(150), before=140, after=140).column("mp2_f", [3070])
    strip.gate("MP2", Mos(MP2_WIDTH)).column("mp2_vdd", [3070]).gate("MKP", Mos(300)).column("mkp_k", [3070])
    x.update(strip.draw())

    # Draw the output pull-up
    strip = Strip(row, "p", x["mkp_k"] + 2 * PITCH)
    strip.column("mzp_vdd_a", [2900]).gate("MZPa", Mos(680)).column("z_p", [2900])
    strip.gate("MZPb", Mos(680)).column("mzp_vdd_b", [2900])
    x.update(strip.draw())
    return x


# Wiring heights in nm (contact bottoms and Metal1 tracks)
FOOT_BUS = (440, 600)
G_BUS = (1050, 1210)
A_CONTACT = 1600
A_PAD = (1535, 1965)
CLK_CONTACT = 2350
CLK_VIA = 2520
MP2_CONTACT = 2100
MNC_CONTACT = 2100
CHAIN_LOW = 1040
CHAIN_MID = 1600
CHAIN_HIGH = 2230
N1_VIA = 1300
GATE_VIA = 1825
G_RISE_GAP = 455
MR_CONTACT = 1220
U_LOW = 770
U_HIGH = 2170
U_CONTACT = 1250
F_TRACK = 1600
K_LOW = 1020
K_VIA = 2100
Z_JOG = 2050
TRACK = 160






def wire(row, x):
    # Supply straps
    for name in ("s0", "s10", "inv23_vss", "inv4_vss"):
        rail_strap(row, x[name], 550, True)
    rail_strap(row, x["npg_vss2"], 430, True)
    rail_strap(row, x["mn2_vss"], 700, True)
    rail_strap(row, x["mnk_vss"], 890, True)
    for name, contact in (("mpg_vdd", 2900), ("mdp1_vdd", 3070), ("inv23_vdd", 2730), ("mdp4_vdd", 2730),
                          ("mp2_vdd", 3070), ("mzp_vdd_a", 2900), ("mzp_vdd_b", 2900)):
        rail_strap(row, x[name], contact, False)

    # Tie the footer fingers and the input sources together below the strip
    foot = [x[f"s{index}"] for index in (1, 3, 5, 7, 9)]
    for column in foot:
        metal(row, column - 130, FOOT_BUS[0], column + 130, 710)
    metal(row, foot[0] - 130, FOOT_BUS[0], foot[-1] + 130, FOOT_BUS[1])

    # Collect G over the strip and raise it to the precharge drain
    metal(row, x["s0"] - 80, G_BUS[0], x["s8"] + 130, G_BUS[1])
    metal(row, x["s0"] - 80, G_BUS[0], x["s0"] + 80, 3110)
    row.label("G", x["s4"], (G_BUS[0] + G_BUS[1]) // 2)

    # Carry G under the last input and rise beside the VSS column to its via. Metal2 must stay
    # right of the input pins, so that a router can land a Via1 on every one of them.
    g_rise = x["n1"] - G_RISE_GAP
    metal(row, x["s8"], G_BUS[0], g_rise + 80, G_BUS[1])
    metal(row, g_rise - 80, G_BUS[0], g_rise + 80, GATE_VIA)

    # Bring the input gates up to their pins
    for index in range(8):
        gate = x[f"MA{index}"]
        poly(row, gate - 65, 1280, gate + 65, A_CONTACT)
        row.box("Cont", gate - 80, A_CONTACT, gate + 80, A_CONTACT + 160)
        poly(row, gate - 150, A_CONTACT - 70, gate + 150, A_CONTACT + 230)
        left, right = input_pad(gate)
        row.pin(f"A{index}", left, A_PAD[0], right, A_PAD[1], "input")

    # Join the left footer finger to the precharge gate and contact it beside them
    mfa, s1 = x["MFa"], x["s1"]
    poly(row, mfa - 65, 1460, mfa + 65, 2520)
    poly(row, mfa - 65, CLK_CONTACT - 70, s1 + 150, CLK_CONTACT + 230)
    row.box("Cont", s1 - 80, CLK_CONTACT, s1 + 80, CLK_CONTACT + 160)

    # Join the right footer finger to the first delay stage and contact it
    mfb, mdn1 = x["MFb"], x["MDN1"]
    poly(row, mfb - 65, 1460, mfb + 65, CLK_CONTACT)
    poly(row, mdn1 - 65, 1080, mdn1 + 65, 2480)
    poly(row, mfb - 150, CLK_CONTACT - 70, mdn1 + 65, CLK_CONTACT + 230)
    row.box("Cont", mfb - 80, CLK_CONTACT, mfb + 80, CLK_CONTACT + 160)

    # Run the clock over the empty pull-up band between both contacts
    metal(row, s1 - 130, CLK_CONTACT, mfb + 130, CLK_CONTACT + TRACK)
    track = 3 * TRACK_X
    row.pin("CLK", track - HALF_BOX[0], CLK_VIA - HALF_BOX[1], track + HALF_BOX[0], CLK_VIA + HALF_BOX[1], "input")
    clk_start = 11 * TRACK_X
    via1(row, clk_start, CLK_VIA)

    # Strap n1 and feed it to the second stage
    n1, mdn2 = x["n1"], x["MDN2"]
    metal(row, n1 - 80, 500, n1 + 80, 3280)
    poly(row, mdn2 - 65, 1080, mdn2 + 65, 2480)
    poly_contact(row, mdn2 - 150, CHAIN_MID)
    metal(row, n1 - 80, CHAIN_MID, mdn2 - 150, CHAIN_MID + TRACK)
    via1(row, n1, N1_VIA)

    # Feed n2 to the third stage below and above n1, which passes between
    n2, mdn3 = x["n2"], x["MDN3"]
    metal(row, n2 - 80, 500, n2 + 80, CHAIN_LOW + TRACK)
    metal(row, n2 - 80, CHAIN_HIGH, n2 + 80, 3280)
    poly(row, mdn3 - 65, 1080, mdn3 + 65, 2480)
    for bottom in (CHAIN_LOW, CHAIN_HIGH):
        poly_contact(row, mdn3 - 115, bottom, "along")
        metal(row, n2 - 80, bottom, mdn3 - 115, bottom + TRACK)

    # Strap n3 and feed it to the last stage through the gap in P
    n3, mdn4 = x["n3"], x["MDN4"]
    metal(row, n3 - 80, 500, n3 + 80, 3280)
    poly(row, mdn4 - 65, 1400, mdn4 + 65, 2000)
    poly_contact(row, mdn4 - 150, CHAIN_MID)
    metal(row, n3 - 80, CHAIN_MID, mdn4 - 150, CHAIN_MID + TRACK)

    # Loop P around the n3 contact and onto the shared gate of Mn and Mpc
    p_column, p_gate = x["p_n"], x["MN"] - 85
    metal(row, p_column - 80, 500, p_column + 80, CHAIN_LOW + TRACK)
    metal(row, p_column - 80, CHAIN_HIGH, p_column + 80, 3280)
    metal(row, p_column - 80, CHAIN_LOW, p_gate + 80, CHAIN_LOW + TRACK)
    metal(row, p_column - 80, CHAIN_HIGH, p_gate + 80, CHAIN_HIGH + TRACK)
    metal(row, p_gate - 80, CHAIN_LOW, p_gate + 80, CHAIN_HIGH + TRACK)
    poly_contact(row, p_gate, GATE_VIA - 80, "along")
    row.label("P", p_column, 800)

    # Contact Mr above U's strap and bring n1 to it on Metal2
    mr = x["MR"] - 85
    poly(row, x["MR"] - 65, 960, x["MR"] + 65, MR_CONTACT)
    poly_contact(row, mr, MR_CONTACT)
    via1(row, mr, N1_VIA)
    metal(row, mr - 145, N1_VIA - 105, mr + 145, N1_VIA + 215)
    row.box("Metal2", n1 - 145, N1_VIA - 100, mr + 145, N1_VIA + 100)

    # Contact Mc's gate below its channel and bring G to it on Metal2
    mc = x["MC"] - 100
    row.box("Cont", mc - 80, GATE_VIA - 80, mc + 80, GATE_VIA + 80)
    poly(row, mc - 150, GATE_VIA - 150, mc + 150, GATE_VIA + 150)
    poly(row, x["MC"] - 65, GATE_VIA - 150, x["MC"] + 65, MC_BOTTOM)
    via1(row, mc, GATE_VIA)
    metal(row, mc - 235, GATE_VIA - 105, mc + 145, GATE_VIA + 135)
    via1(row, g_rise, GATE_VIA)
    row.box("Metal2", g_rise - 145, GATE_VIA - 100, mc + 145, GATE_VIA + 100)

    # Draw Mn, the evaluate device of the pulse generator, from U to VSS under Mpc
    draw_gate(row, "n", x["inv4_vss"], x["MN"], x["npg_u"], MN)
    poly(row, x["MN"] - 65, 960, x["MN"] + 65, GATE_VIA - 150)

    # Join U from the reset and evaluate drains and the Mc drain at one strap
    u_strap = x["npg_vss2"] + 105
    u_column = x["npg_u"]
    metal(row, u_column - 80, 500, u_column + 80, U_LOW + TRACK)
    metal(row, u_column - 80, U_LOW, u_strap + 80, U_LOW + TRACK)
    metal(row, x["mc_u"] - 130, U_HIGH, u_strap + 80, U_HIGH + TRACK)
    metal(row, u_strap - 80, U_LOW, u_strap + 80, U_HIGH + TRACK)
    row.label("U", u_strap, (U_LOW + U_HIGH) // 2)

    # Drive both evaluation fingers from U
    mn2a, mn2b = x["MN2a"], x["MN2b"]
    metal(row, u_strap - 80, U_CONTACT, mn2a - 150, U_CONTACT + TRACK)
    poly_contact(row, mn2a - 150, U_CONTACT, "along")
    poly(row, mn2a - 65, 1260, mn2b + 65, 1390)

    # Strap F at both pull-down drains and the pull-up drain, and run it to the keeper and output gates
    f_column, f_keep, f_top = x["mn2_f"], x["mnk_f"], x["mp2_f"]
    metal(row, f_column - 80, 650, f_column + 80, F_TRACK + TRACK)
    metal(row, f_keep - 80, 465, f_keep + 80, F_TRACK + TRACK)
    metal(row, f_top - 80, F_TRACK, f_top + 80, 3280)
    f_output = x["mnk_vss"] + 70
    metal(row, f_column - 80, F_TRACK, f_output + 130, F_TRACK + TRACK)
    row.label("F", f_column, F_TRACK + TRACK // 2)
    mkn, mkp = x["MKN"], x["MKP"]
    poly_contact(row, mkn, F_TRACK)
    poly(row, mkn - 65, 810, mkn + 65, F_TRACK)
    poly_contact(row, mkp, F_TRACK)
    poly(row, mkp - 65, F_TRACK, mkp + 65, 2820)
    poly_contact(row, f_output, F_TRACK)
    mzn = x["MZN"]
    poly(row, mzn - 65, 1560, mzn + 65, 2440)
    poly(row, x["MZPa"] - 65, 2310, x["MZPb"] + 65, 2440)

    # Strap PK's own VDD contact to the rail
    rail_strap(row, x["mpk_vdd"], 3080, False)

    # Join K from both keeper drains to both keeper gates on Metal2, across F
    k_low, k_high, mnk = x["mkn_k"], x["mkp_k"], x["MNK"]
    mpk = x["MPK"] - 120
    metal(row, k_low - 80, 465, k_low + 80, K_LOW + 160)
    via1(row, k_low, K_LOW + 80)
    metal(row, k_high - 80, K_VIA - 105, k_high + 80, 3280)
    via1(row, k_high, K_VIA)
    poly_contact(row, mnk, K_LOW)
    via1(row, mnk, K_LOW + 80)
    metal(row, mnk - 145, K_LOW, mnk + 145, K_LOW + 310)
    poly(row, mnk - NK_LENGTH // 2, 810, mnk + NK_LENGTH // 2, 1100)
    poly(row, x["MPK"] - 65, K_VIA - 80, x["MPK"] + 65, 2970)
    poly_contact(row, mpk, K_VIA - 80)
    via1(row, mpk, K_VIA)
    metal(row, mpk - 145, K_VIA - 105, mpk + 145, K_VIA + 215)
    row.box("Metal2", mpk - 145, K_VIA - 100, k_high + 145, K_VIA + 100)
    row.box("Metal2", k_low - 100, K_LOW + 80 - 100, k_low + 100, K_VIA + 100)
    row.box("Metal2", k_low - 145, K_LOW + 80 - 100, mnk + 145, K_LOW + 80 + 100)

    # Contact Mp2 beside its drain strap and bring the clock to it on Metal2
    mp2 = x["MP2"]
    clk_via = mp2 + 115
    poly(row, mp2 - 65, MP2_CONTACT - 70, mp2 + 65, 3300 - MP2_WIDTH - 180)
    poly_contact(row, clk_via, MP2_CONTACT, "along")
    via1(row, clk_via, CLK_VIA, "along")
    metal(row, clk_via - 105, MP2_CONTACT - 50, clk_via + 105, CLK_VIA + 145)

    # Contact MNC right of its gate, clear of the K via, and carry the clock on to it
    mnc = x["MNC"]
    mnc_via = mnc + 115
    poly(row, mnc - 65, 810, mnc + 65, MNC_CONTACT + 230)
    poly_contact(row, mnc_via, MNC_CONTACT, "along")
    via1(row, mnc_via, CLK_VIA, "along")
    metal(row, mnc_via - 105, MNC_CONTACT - 50, mnc_via + 105, CLK_VIA + 145)
    row.box("Metal2", clk_start - 145, CLK_VIA - 100, mnc_via + 145, CLK_VIA + 100)

    # Strap Z and widen it into the output pin
    z, z_top = x["z_n"], x["z_p"]
    metal(row, z - 80, 500, z + 80, Z_JOG + TRACK)
    metal(row, z_top - 80, Z_JOG, z + 80, Z_JOG + TRACK)
    metal(row, z_top - 80, Z_JOG, z_top + 80, 3110)
    track = round(z / TRACK_X) * TRACK_X
    row.pin("Z", track - HALF_BOX[0], 3 * TRACK_Y - HALF_BOX[1], track + HALF_BOX[0], 3 * TRACK_Y + HALF_BOX[1], "output")


def build():
    row = RowCell("npg_or8_1", SITES * 0.48)
    x = place(row)
    wire(row, x)
    return row


if __name__ == "__main__":
    build().write(sys.argv[1])
