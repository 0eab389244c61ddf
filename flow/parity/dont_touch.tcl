# Hook (PRE_FLOORPLAN_TCL, POST_PDN_TCL): mark every af_xnx2_1 instance dont-touch so the
# resizer neither swaps, resizes, clones nor removes it. Set in odb (dbInst), so it holds
# through the later stages. Stops the flow if synthesis lost the cells.
set af_n 0
foreach inst [[ord::get_db_block] getInsts] {
  if { [[$inst getMaster] getName] == "af_xnx2_1" } {
    $inst setDoNotTouch 1
    incr af_n
  }
}
if { $af_n == 0 } {
  error "dont_touch.tcl: no af_xnx2_1 instance in the design (lost in synthesis?)"
}
puts "dont_touch.tcl: $af_n af_xnx2_1 instances set dont-touch"
