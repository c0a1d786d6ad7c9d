# Row cells released for clock tree synthesis

# Clear dont_touch on the row cells and their input nets before the tree is built,
# because the tree builder must move the clock delay's input onto a leaf buffer and
# ODB refuses to reconnect a dont_touch instance (ODB-0370). post_cts.tcl marks
# them again.
source [file join [file dirname [info script]] row_cells.tcl]
mark_row_cells 0
