# Row cells kept through the flow

# Connect the supplies before marking the cells dont_touch, because global_connect
# skips dont_touch instances and would leave their VDD and VSS open. The flow sources
# this right after the synthesised netlist is loaded, ahead of the first buffer
# removal, and again after the clock tree.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

# Mark every instance of the row cells and the nets into them
# The resizer fails (RSZ-3009) when it picks a net whose only loads are dont_touch,
# so those nets are marked too and hold buffers go after the cell instead.
set block [ord::get_db_block]
foreach cell $::env(DONT_TOUCH_CELLS) {
  set count 0
  foreach inst [$block getInsts] {
    if { [[$inst getMaster] getName] ne $cell } {
      continue
    }
    $inst setDoNotTouch 1
    foreach iterm [$inst getITerms] {
      set net [$iterm getNet]
      if { [$iterm isInputSignal] && $net ne "NULL" } {
        $net setDoNotTouch 1
      }
    }
    incr count
  }
  if { $count == 0 } {
    error "no instance of $cell in the block"
  }
  puts "dont_touch: $count instances of $cell"
}
