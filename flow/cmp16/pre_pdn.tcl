# Hook (PRE_PDN_TCL): global power connection skips dont-touched instances (TOOLCHAIN.md),
# which would leave the af_* cells' VPWR/VGND/VPB/VNB open; lift it for PDN,
# POST_PDN_TCL (dont_touch.tcl) sets it again.
foreach inst [[ord::get_db_block] getInsts] {
  if { [string match "af_*" [[$inst getMaster] getName]] } {
    $inst setDoNotTouch 0
  }
}
