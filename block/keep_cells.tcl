# Row cells kept through the flow

# Connect the supplies before marking the cells dont_touch, because global_connect
# skips dont_touch instances and would leave their VDD and VSS open. The flow sources
# this right after the synthesised netlist is loaded, ahead of the first buffer
# removal, and again after the clock tree.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

# Mark every instance of the row cells
source [file join [file dirname [info script]] row_cells.tcl]
dict for {cell count} [mark_row_cells 1] {
  if { $count == 0 } {
    error "no instance of $cell in the block"
  }
  puts "dont_touch: $count instances of $cell"
}
