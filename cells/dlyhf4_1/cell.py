"""dlyhf4_1 description"""

from char.cells import Arc, Cell, Pin

# The grid is that of npg_dly_1, so the datasheet reads both delay cells at the same points. A run is
# given 2.5 ns after its input edge, because the cell takes up to 1.8 ns at ss with a 1.0 ns
# input edge and 0.1 pF on X.
CELL = Cell(
    name="dlyhf4_1",
    ports=("A", "X", "VDD", "VSS"),
    pins=(Pin("A", "input", max_transition=1.0),
          Pin("X", "output", function="A", max_capacitance=0.1)),
    arcs=(Arc("A", "X", "positive_unate"),),
    slews=(0.02, 0.06, 0.15, 0.4, 1.0),
    loads=(0.001, 0.004, 0.012, 0.035, 0.1),
    capacitance_slew=0.06,
    specify_slew=0.06,
    specify_load=0.004,
    settle=2.5,
    settle_per_pf=10.0,
    datasheet=("sg13g2_dlygate4sd3_1",
               "dlyhf4_1 is a hold-fix delay of four inverting stages, in which X follows A. Most of the delay "
               "is held by the second stage, a narrow inverter with a 1.0 um channel, which drives the small "
               "gate of a third stage with a 0.4 um channel. The last stage is sized as sg13g2_inv_1 to give X "
               "a sharp edge. The stages are sized so that rising and falling inputs are delayed alike, and "
               "cells/dlyhf4_1/sizing.md gives the reasons for the sizes. Because its function is that of a "
               "buffer, you must list dlyhf4_1 among your flow's dont-use cells (DONT_USE_CELLS in "
               "OpenROAD-flow-scripts) and place it yourself, or the port buffering of OpenROAD takes it for its "
               "weakest buffer."),
)
