# Timing repair after the clock tree

# Mark the row cells again before any repair can remove or resize them
source [file join [file dirname [info script]] keep_cells.tcl]

# Repair and legalise as the stock CTS step would
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
