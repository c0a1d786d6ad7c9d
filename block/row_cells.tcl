# Row cell marks

# Set or clear dont_touch on every instance of the row cells and on the nets into them,
# and return the number of instances of each cell.
# The resizer fails (RSZ-3009) when it picks a net whose only loads are dont_touch,
# so those nets are marked too and hold buffers go after the cell instead.
proc mark_row_cells {flag} {
  set counts [dict create]
  foreach cell $::env(DONT_TOUCH_CELLS) {
    dict set counts $cell 0
  }
  foreach inst [[ord::get_db_block] getInsts] {
    set master [[$inst getMaster] getName]
    if { ![dict exists $counts $master] } {
      continue
    }
    $inst setDoNotTouch $flag
    foreach iterm [$inst getITerms] {
      set net [$iterm getNet]
      if { [$iterm isInputSignal] && $net ne "NULL" } {
        $net setDoNotTouch $flag
      }
    }
    dict incr counts $master
  }
  return $counts
}
