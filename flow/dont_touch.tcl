# Hook (PRE_FLOORPLAN_TCL; post_pdn.tcl sources it again): mark every instance of the
# library's cells (masters named af_*) dont-touch so the resizer neither swaps, resizes,
# clones nor removes one. Set in odb (dbInst), so it holds through the later stages. No
# cell is named here: the block's cells come from $AF_CELLS (views.mk, `afslice cells
# --block NAME`), and the flow stops if synthesis lost every instance of one of them.
set af_count [dict create]
foreach inst [[ord::get_db_block] getInsts] {
  set master [[$inst getMaster] getName]
  if { [string match "af_*" $master] } {
    $inst setDoNotTouch 1
    dict incr af_count $master
  }
}
foreach cell $::env(AF_CELLS) {
  if { ![dict exists $af_count $cell] } {
    error "dont_touch.tcl: no $cell instance in the design (lost in synthesis?)"
  }
}
dict for {master n} $af_count {
  puts "dont_touch.tcl: $n $master instances set dont-touch"
}
