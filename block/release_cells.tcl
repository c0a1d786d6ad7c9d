# Row cells released for clock tree synthesis

# Clear dont_touch on the row cells and their input nets before the tree is built,
# because the tree builder must move the clock delay's input onto a leaf buffer and
# ODB refuses to reconnect a dont_touch instance (ODB-0370). post_cts.tcl marks
# them again.
set block [ord::get_db_block]
foreach inst [$block getInsts] {
  if { [lsearch -exact $::env(DONT_TOUCH_CELLS) [[$inst getMaster] getName]] < 0 } {
    continue
  }
  $inst setDoNotTouch 0
  foreach iterm [$inst getITerms] {
    set net [$iterm getNet]
    if { [$iterm isInputSignal] && $net ne "NULL" } {
      $net setDoNotTouch 0
    }
  }
}
