# Hook (PRE_PDN_TCL): global power connection skips dont-touched instances (TOOLCHAIN.md),
# which would leave af_xnx2_1's VPWR/VGND/VPB/VNB open; lift it for PDN, POST_PDN_TCL
# (dont_touch.tcl) sets it again.
foreach inst [[ord::get_db_block] getInsts] {
  if { [[$inst getMaster] getName] == "af_xnx2_1" } {
    $inst setDoNotTouch 0
  }
}
