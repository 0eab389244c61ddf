# Hook (PRE_PDN_TCL) of every block.
# 1. Global power connection skips dont-touched instances (TOOLCHAIN.md), which would leave
#    the af_* cells' VPWR/VGND/VPB/VNB open: lift it for PDN; POST_PDN_TCL (post_pdn.tcl)
#    sets it again.
# 2. Hide the rows of any site other than the platform's (PLACE_SITE: the double-height
#    rows that -additional_sites made): pdngen draws a followpins rail along both edges of
#    every row and takes each row as VGND at the bottom and VPWR at the top, so a 5.44 um
#    row would put VPWR on the rail where the unithd rows above it need VGND (TOOLCHAIN.md:
#    PDN pitfall; the flow's PSM-0069). The unithd rows under them give every rail its net.
#    post_pdn.tcl makes them again from ::af_hidden_rows.
foreach inst [[ord::get_db_block] getInsts] {
  if { [string match "af_*" [[$inst getMaster] getName]] } {
    $inst setDoNotTouch 0
  }
}
set ::af_hidden_rows {}
foreach row [[ord::get_db_block] getRows] {
  set site [$row getSite]
  if { [$site getName] ne $::env(PLACE_SITE) } {
    lappend ::af_hidden_rows [list [$row getName] [$site getName] {*}[$row getOrigin] \
      [$row getOrient] [$row getDirection] [$row getSiteCount] [$row getSpacing]]
    odb::dbRow_destroy $row
  }
}
puts "pre_pdn.tcl: [llength $::af_hidden_rows] rows of other sites hidden from PDN"
