# Keep the resizer from swapping or resizing knitshift cells (design
# review R14). Their nets may still be buffered.

# Connect the supplies first, because global_connect skips dont_touch instances.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set knitshift_instances 0
foreach inst [[ord::get_db_block] getInsts] {
  if { [string match "kn_*" [[$inst getMaster] getName]] } {
    foreach pin {VDD VSS} {
      set iterm [$inst findITerm $pin]
      if { $iterm == "NULL" || [$iterm getNet] == "NULL" } {
        error "dont_touch.tcl: [$inst getName] has no $pin connection"
      }
    }
    $inst setDoNotTouch 1
    incr knitshift_instances
  }
}
if { $knitshift_instances == 0 } {
  error "dont_touch.tcl: the netlist holds no knitshift instance"
}
puts "dont_touch.tcl: $knitshift_instances knitshift instances marked dont_touch"
