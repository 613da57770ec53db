# Clock tree synthesis must reconnect the clock pin of every flip-flop,
# which a dont_touch instance refuses (ODB-0370), so knitshift instances
# are released for the tree alone. post_cts.tcl checks that each kept its
# cell and marks them again before any timing repair.
set ::knitshift_masters [dict create]
foreach inst [[ord::get_db_block] getInsts] {
  set master [[$inst getMaster] getName]
  if { [string match "kn_*" $master] } {
    dict set ::knitshift_masters [$inst getName] $master
    $inst setDoNotTouch 0
  }
}
