# Hook (POST_PDN_TCL) of every block: put back the rows pre_pdn.tcl hid from PDN, then
# dont-touch the library's instances again (dont_touch.tcl).
#
# pdngen placed its via stacks (met1 rail to met4 strap: via, met2, via2, met3, via3)
# before placement, on every rail under every met4 strap. A double-height cell of the
# library (the 4:2 slice) has met2 columns across its middle rail: a stack on that rail
# would meet them (VDD shorted to X3 in LVS, met2 spacing in Magic; TOOLCHAIN.md) while
# the router reports nothing. So each hidden row comes back only as segments clear, by
# MARGIN (m2.2), of every stack whose centre lies inside the row (on its middle rail),
# cut on its own site grid. Stacks on the row's edges stay: they land on the cell's own
# outer VGND rails, their met2 (0.185 um either side of the rail's centre) 0.225 um from
# the cell's nearest met2 (m2.2 0.14). The met4 straps themselves may run over the cell:
# it draws nothing above met2.
# The columns cut out go to the kit's taps, one in every unithd row at each: the
# platform's tapcell checkerboard leaves no gap a 34-site slice fits in both rows of
# (DPL-0036, TOOLCHAIN.md), so a block with hidden rows makes no taps at the tapcell step
# (TAPCELL_TCL empty) and gets them here, no point of a row farther than TAP_REACH from one.
set block [ord::get_db_block]
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
set MARGIN [expr {round(0.14 * $dbu)}]
set TAP_REACH [expr {round(14.0 * $dbu)}]

if { ![info exists ::af_hidden_rows] } {
  error "post_pdn.tcl: no ::af_hidden_rows (pre_pdn.tcl did not run as PRE_PDN_TCL)"
}

proc af_site { name } {
  foreach lib [[ord::get_db] getLibs] {
    if { [$lib findSite $name] ne "NULL" } { return [$lib findSite $name] }
  }
  error "post_pdn.tcl: no site $name"
}

if { [llength $::af_hidden_rows] > 0 } {
  # the stacks: every power shape on met2 or met3 and every via with a part on one (the
  # rails on met1, the straps on met4 and met5 and the vias between those are not)
  proc af_low { layer } { return [expr {[lsearch {met2 met3} [$layer getName]] >= 0}] }
  set stacks {}
  foreach net [$block getNets] {
    if { [lsearch {POWER GROUND} [$net getSigType]] < 0 } { continue }
    foreach sw [$net getSWires] {
      foreach sb [$sw getWires] {
        if { [$sb isVia] } {
          set via [expr {[$sb getBlockVia] ne "NULL" ? [$sb getBlockVia] : [$sb getTechVia]}]
          set low 0
          foreach bx [$via getBoxes] { if { [af_low [$bx getTechLayer]] } { set low 1 } }
        } else {
          set low [af_low [$sb getTechLayer]]
        }
        if { $low } { lappend stacks [list [$sb xMin] [$sb yMin] [$sb xMax] [$sb yMax]] }
      }
    }
  }
  # SPANS (x pairs) merged where they overlap, in order
  proc af_merge { spans } {
    set merged {}
    foreach s [lsort -integer -index 0 $spans] {
      lassign $s a b
      if { [llength $merged] && $a <= [lindex $merged end 1] } {
        lset merged end 1 [expr {max([lindex $merged end 1], $b)}]
      } else {
        lappend merged [list $a $b]
      }
    }
    return $merged
  }
  # the x spans (MARGIN added) of the stacks whose centre lies inside the row from Y0, H high
  proc af_blocked { stacks y0 h margin } {
    set spans {}
    foreach s $stacks {
      lassign $s xa ya xb yb
      set yc [expr {($ya + $yb) / 2.0}]
      if { $yc > $y0 && $yc < $y0 + $h } { lappend spans [list [expr {$xa - $margin}] [expr {$xb + $margin}]] }
    }
    return [af_merge $spans]
  }
  # the tap columns: the spans cut out of any hidden row
  set all {}
  foreach r $::af_hidden_rows {
    lassign $r name site_name x0 y0
    lappend all {*}[af_blocked $stacks $y0 [[af_site $site_name] getHeight] $MARGIN]
  }
  set merged [af_merge $all]
  if { ![llength $merged] } { error "post_pdn.tcl: no power stack inside a hidden row" }

  # the kit's taps: one in every unithd row at the middle of each blocked span, and at a
  # row's ends where the nearest of those is farther than TAP_REACH
  set tap_master [[ord::get_db] findMaster $::env(TAP_CELL_NAME)]
  if { $tap_master eq "NULL" } { error "post_pdn.tcl: no master $::env(TAP_CELL_NAME)" }
  foreach inst [$block getInsts] {
    if { [$inst getMaster] eq $tap_master } {
      error "post_pdn.tcl: taps already placed (a block with double-height rows sets TAPCELL_TCL empty)"
    }
  }
  set ntap 0
  foreach row [$block getRows] {
    set w [[$row getSite] getWidth]
    lassign [$row getOrigin] x0 y0
    set n [$row getSiteCount]
    set tw [$tap_master getWidth]
    set xs {}
    foreach s $merged {
      set i [expr {round((([lindex $s 0] + [lindex $s 1]) / 2.0 - $tw / 2.0 - $x0) / $w)}]
      if { $i >= 0 && $i * $w + $tw <= $n * $w } { lappend xs [expr {$x0 + $i * $w}] }
    }
    if { ![llength $xs] || [lindex $xs 0] - $x0 > $TAP_REACH } { set xs [linsert $xs 0 $x0] }
    if { $x0 + $n * $w - ([lindex $xs end] + $tw) > $TAP_REACH } {
      lappend xs [expr {$x0 + $n * $w - $tw}]
    }
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
      if { $b - $a > 2 * $TAP_REACH } { error "post_pdn.tcl: taps [expr {$b - $a}] dbu apart in [$row getName]" }
    }
    foreach x $xs {
      set t [odb::dbInst_create $block $tap_master "TAP_[incr ntap]"]
      $t setOrient [$row getOrient]
      $t setLocation $x $y0
      $t setPlacementStatus LOCKED
    }
  }
  # the new taps' VPWR/VGND join the supply nets by the platform's global connections
  global_connect

  # the hidden rows back, as segments between the blocked spans
  set nseg 0
  foreach r $::af_hidden_rows {
    lassign $r name site_name x0 y0 orient dir n spacing
    set site [af_site $site_name]
    set free_from $x0
    set k 0
    set blocked [af_blocked $stacks $y0 [$site getHeight] $MARGIN]
    foreach s [concat $blocked [list [list [expr {$x0 + $n * $spacing}] inf]]] {
      lassign $s a b
      set first [expr {int(ceil(double($free_from - $x0) / $spacing))}]
      set last [expr {min($n, int(floor(double($a - $x0) / $spacing)))}]
      if { $last - $first > 0 } {
        odb::dbRow_create $block "${name}_[incr k]" $site [expr {$x0 + $first * $spacing}] $y0 \
          $orient $dir [expr {$last - $first}] $spacing
        incr nseg
      }
      if { $b ne "inf" } { set free_from [expr {max($free_from, $b)}] }
    }
  }
  puts "post_pdn.tcl: $ntap taps in [llength $merged] columns; [llength $::af_hidden_rows] hidden rows back as $nseg segments clear of the power grid"
}

source [file join [file dirname [info script]] dont_touch.tcl]
