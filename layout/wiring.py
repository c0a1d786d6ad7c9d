"""Wiring of the row cells"""

from layout.access import END, SIDE, TRACK_X, VIA
from layout.template import TemplateError

# Half width and half height of a pin box that holds a Via1 with its end caps along x
HALF_BOX = (VIA // 2 + SIDE, VIA // 2 + END)


def metal(row, left, bottom, right, top):
    row.box("Metal1", min(left, right), min(bottom, top), max(left, right), max(bottom, top))


def poly(row, left, bottom, right, top):
    row.box("GatPoly", min(left, right), min(bottom, top), max(left, right), max(bottom, top))


def rail_strap(row, x, contact, down):
    """Strap a supply column from its contacts to the rail."""
    if down:
        metal(row, x - 130, 0, x + 130, contact + 160)
    else:
        metal(row, x - 130, contact, x + 130, 3780)


def input_pad(gate):
    """Metal1 pad over a gate contact that holds a Via1 site on the nearest track."""
    track = round(gate / TRACK_X) * TRACK_X
    if abs(gate - track) > 115:
        raise TemplateError(f"gate at {gate} nm is {gate - track} nm from the Metal1 track at {track} nm")
    return min(gate - 80, track - HALF_BOX[0]), max(gate + 80, track + HALF_BOX[0])
