# The flow's own repair after the tree is skipped (SKIP_CTS_REPAIR_TIMING),
# so that it runs here with the knitshift instances dont_touch again.
dict for {name master} $::knitshift_masters {
  set inst [[ord::get_db_block] findInst $name]
  if { $inst == "NULL" } {
    error "post_cts.tcl: clock tree synthesis removed $name"
  }
  if { [[$inst getMaster] getName] ne $master } {
    error "post_cts.tcl: clock tree synthesis changed $name from $master to [[$inst getMaster] getName]"
  }
}
source $::env(KNITSHIFT_ROOT)/block/dont_touch.tcl

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
