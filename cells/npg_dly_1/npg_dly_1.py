"""npg_dly_1 layout"""

import sys

from layout.access import TRACK_X, TRACK_Y
from layout.devices import GATE_PAD_Y, Inverter, draw_inverter_chain
from layout.template import RowCell

STAGES = [
    Inverter(wn=420, wp=640),
    Inverter(wn=420, wp=640),
    Inverter(wn=420, wp=640),
    Inverter(wn=740, wp=1120),
]


def build():
    row = RowCell("npg_dly_1", 4.32)
    placed = draw_inverter_chain(row, STAGES, left=225)

    # Widen the input pad over the Metal1 track at x = 0.48 um
    first = placed[0]["pad"]
    row.pin("A", 150, GATE_PAD_Y[0], first[2] + 120, GATE_PAD_Y[1], "input")

    # Widen the output strip over the track at x = 3.84 um, clear of the last gate wire
    last = placed[-1]["drain"]
    row.pin("X", last[0] - 115, last[1], last[2] + 75, last[3], "output")

    # Widen it again at two crossings away from that wire, where a whole Via1 fits
    track = 8 * TRACK_X
    for row_y in (2 * TRACK_Y, 6 * TRACK_Y):
        row.pin("X", track - 105, row_y - 145, last[2] + 75, row_y + 145, "output")
    return row


if __name__ == "__main__":
    build().write(sys.argv[1])
