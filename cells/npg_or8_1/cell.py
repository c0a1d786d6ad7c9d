"""npg_or8_1 description"""

from char.cells import Arc, Domino, Pin

DATA = tuple(f"A{number}" for number in range(8))

# The grid ends at the limits of the input contract (0.4 ns) and of Z (0.1 pF). The constraint tables share the
# arc slews on the data axis, so that each data arc starts its input at a table entry of the setup. The searches
# start from guesses near the limits that schematic runs gave at tt with 80 ps edges.
CELL = Domino(
    name="npg_or8_1",
    ports=DATA + ("CLK", "Z", "VDD", "VSS"),
    pins=tuple(Pin(name, "input", max_transition=0.4) for name in DATA)
         + (Pin("CLK", "input", max_transition=0.4, clock=True),
            Pin("Z", "output", function="CLK&(" + "|".join(DATA) + ")", max_capacitance=0.1)),
    arcs=(Arc("CLK", "Z", "positive_unate"),)
         + tuple(Arc(name, "Z", "positive_unate", timing_type="combinational_rise", edges=("rise",)) for name in DATA),
    slews=(0.02, 0.08, 0.2, 0.4),
    loads=(0.001, 0.005, 0.015, 0.04, 0.1),
    capacitance_slew=0.08,
    specify_slew=0.08,
    specify_load=0.005,
    settle=0.8,
    settle_per_pf=12.0,
    clock="CLK",
    constrained_slews=(0.02, 0.08, 0.2, 0.4),
    clock_slews=(0.02, 0.08, 0.4),
    data_clock_slew=0.08,
    margin=0.02,
    allowance=0.002,
    resolution=0.0005,
    iterations=24,
    guesses=(("rise", 0.02), ("hold", 0.13), ("low", 0.28)),
    held=((("CLK", 0),), (("CLK", 1),), (("CLK", 1), ("A0", 1))),
    kept="F",
    datasheet=("sg13g2_or4_1 tree",
               "npg_or8_1 is a footed domino OR of eight inputs in which a narrow pulse generator (NPG) takes the "
               "place of the contending keeper. G is precharged while CLK is low and discharged through the inputs "
               "when CLK rises, and U is charged only inside the window from CLK rising to P rising, P being CLK "
               "delayed by tau. An input must therefore be set up before CLK rises, may change only while CLK is low "
               "and must never fall while CLK is high. The delay from CLK is taken at the slowest input state, "
               "one input alone high or every input high. The delay from an input A is defined with A rising exactly at its rise setup before "
               "CLK rises (A at 50% when CLK is at 50% less the setup), CLK rising with an 80 ps slew, and is "
               "measured from A at 50% to Z at 50%."),
)
