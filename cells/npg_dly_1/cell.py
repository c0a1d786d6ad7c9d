"""npg_dly_1 description"""

from char.cells import Arc, Cell, Pin

# The slews of npg_dly_1 run from a sharp clock edge (the kit's tables start at 0.0186 ns) to 1.0 ns, which is
# above the cell's own output transition at full load in every corner (0.63 ns at ss), so one npg_dly_1 may drive
# another. The loads step by about three from 1 fF, hold the 4 fF that the element drives inside the NPG gate, and
# stop at 0.1 pF, where the inv_1-sized last stage already takes 0.41 ns to switch at tt.
CELL = Cell(
    name="npg_dly_1",
    ports=("A", "X", "VDD", "VSS"),
    pins=(Pin("A", "input", max_transition=1.0),
          Pin("X", "output", function="A", max_capacitance=0.1)),
    arcs=(Arc("A", "X", "positive_unate"),),
    slews=(0.02, 0.06, 0.15, 0.4, 1.0),
    loads=(0.001, 0.004, 0.012, 0.035, 0.1),
    capacitance_slew=0.06,
    specify_slew=0.06,
    specify_load=0.004,
    settle=1.0,
    settle_per_pf=60.0,
    datasheet=("sg13g2_dlygate4sd1_1",
               "npg_dly_1 is the delay element of the narrow pulse generator (NPG), a chain of four inverters in which "
               "X follows A after a delay tau. Inside npg_or8_1 the same circuit takes CLK on A and drives P, which "
               "carries about 4 fF there. The inverted output of the first stage drives Mr in the gate, and in this "
               "cell it stays internal. Because its function is that of a buffer, you must list npg_dly_1 among "
               "your flow's dont-use cells (DONT_USE_CELLS in OpenROAD-flow-scripts) and place it yourself, or the "
               "port buffering of OpenROAD takes it for a weak buffer."),
)
