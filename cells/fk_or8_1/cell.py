"""fk_or8_1 description"""

from char.cells import Arc, Domino, Pin

DATA = tuple(f"A{number}" for number in range(8))

# The grid and limits are those of npg_or8_1, so that the two gates can replace one another. The gate evaluates an
# input that rises late in evaluation, but it states the library's one contract, so no setup is stated below 0 ns,
# and its data arcs are measured with the input rising 1 ns after CLK, where G has settled behind the keeper.
CELL = Domino(
    name="fk_or8_1",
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
    guesses=(("rise", 0.6), ("hold", 0.1), ("low", 0.1)),
    held=((("CLK", 0),), (("CLK", 1),), (("CLK", 1), ("A0", 1))),
    kept="G",
    contract_setup=0.0,
    data_late=1.0,
    datasheet=("sg13g2_or4_1 tree",
               "fk_or8_1 is a footed domino OR of eight inputs with a PMOS feedback keeper on G, the conventional "
               "style against which npg_or8_1 is measured. G is precharged while CLK is low and discharged through "
               "the inputs when CLK rises, and the keeper, driven by an inverter of G, holds G high against leakage "
               "and noise until an input wins against it. Its precharge, footer, inputs and output inverter have the "
               "sizes of npg_or8_1, and its keeper is sized for the same worst CLK-to-Z delay at tt. The gate "
               "evaluates an input that rises late in evaluation, but it states the library's one input contract, "
               "so that it can replace npg_or8_1 in a block. The delay from CLK is taken at the slowest input "
               "state, one input alone high or every input high. The delay from an input A is measured with A rising 1 ns after CLK, from A at 50% to "
               "Z at 50%."),
)
