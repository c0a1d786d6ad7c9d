"""Delay of the kit's static OR8 reference"""

import argparse
import os
import sys
from pathlib import Path

from . import liberty
from .datasheet import KIT_FOLDER, KIT_LIBRARIES, interpolate, read_library
from .liberty import LibertyError

FIRST, SECOND = "sg13g2_or4_1", "sg13g2_or2_1"


def arc_table(library, cell, related, kind):
    timing = [group for group in library.one("cell", cell).one("pin", "X").all("timing")
              if group.attributes.get("related_pin") == related]
    if len(timing) != 1:
        raise LibertyError(f"{cell} has {len(timing)} timing groups from {related} to X")
    return liberty.table(library, timing[0].one(kind))


def pin_capacitance(library, cell, pin):
    try:
        return float(library.one("cell", cell).one("pin", pin).attributes["capacitance"])
    except (KeyError, ValueError):
        raise LibertyError(f"{cell} pin {pin} has no capacitance") from None


def pair_delay(library, slew, load):
    """(ns, first input, second input) of the slowest rising path through sg13g2_or4_1 into sg13g2_or2_1.

    The first stage drives the second one's input capacitance, and its output transition is the second
    stage's input slew. A slew below the kit's first index point is read at that point."""
    paths = []
    for second_pin in "AB":
        between = pin_capacitance(library, SECOND, second_pin)
        for first_pin in "ABCD":
            slews, loads, rows = arc_table(library, FIRST, first_pin, "cell_rise")
            first = interpolate(slews, loads, rows, max(slew, slews[0]), between)
            slews, loads, rows = arc_table(library, FIRST, first_pin, "rise_transition")
            handed = interpolate(slews, loads, rows, max(slew, slews[0]), between)
            slews, loads, rows = arc_table(library, SECOND, second_pin, "cell_rise")
            second = interpolate(slews, loads, rows, max(handed, slews[0]), load)
            paths.append((first + second, first_pin, second_pin))
    return max(paths)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m char.kit_pair")
    parser.add_argument("--slew", type=float, required=True, help="input slew in ns, 20 to 80%%")
    parser.add_argument("--load", type=float, required=True, help="load on X in pF")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", ""))
    options = parser.parse_args(argv)
    try:
        if not options.pdk_root:
            raise LibertyError("PDK_ROOT is not set")
        for corner, name in KIT_LIBRARIES.items():
            library = read_library(Path(options.pdk_root, KIT_FOLDER, "lib", name))
            delay, first_pin, second_pin = pair_delay(library, options.slew, options.load)
            print(f"{corner}: {delay * 1000:.1f} ps through {FIRST} {first_pin} and {SECOND} {second_pin} "
                  f"at {options.slew * 1000:g} ps, {options.load * 1000:g} fF")
    except (LibertyError, OSError) as error:
        print(f"kit_pair: FAILED: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
