# Drawing helpers shared by the leaf scripts; distances in um.
proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
  box [um $x1] [um $y1] [um $x2] [um $y2]
  paint $layer
}

# getcell puts the device's own origin on the point, which sits off the diffusion's middle
# by the gate pad, so a device with a pad on one side only is shifted to keep its diffusion at y.
proc device {name type x y w l args} {
  set gen sky130_fd_pr__$type
  set p [sky130::${gen}_defaults]
  dict set p w $w
  dict set p l $l
  dict set p guard 0
  dict set p topc 0
  dict set p botc 0
  dict set p viagate 0
  foreach {key value} $args { dict set p $key $value }
  set shift [expr {[string match nfet* $type] ? 0.155 : 0.18}]
  set origin [expr {$y + $w / 2.0 + ([dict get $p topc] - [dict get $p botc]) * $shift}]
  box 0 0 0 0
  magic::gencell sky130::$gen $name {*}$p
  select cell $name
  set def [instance list celldef]
  delete
  getcell $def child 0 0 parent [um $x] [um $origin]
  identify $name
  select clear
}

proc via1 {x y} {
  rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
  rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
  rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc mcon {x y} {
  rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
  rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc pin {name layer x1 y1 x2 y2} {
  rect $layer $x1 $y1 $x2 $y2
  label $name c $layer
  port make
}

proc up {y dy} { return [expr {$y + $dy}] }

# well, substrate and n-well tap strips, and the VSS and VDDA rail pins along a leaf of the given width;
# the n-tap strip's bottom edge is at ntap_y
proc rails {width ntap_y nwell_bottom height vss_rail vdda_rail} {
  rect nwell 0 $nwell_bottom $width $height
  rect psubdiff 0.2 0.13 [expr {$width - 0.2}] 0.45
  rect psubdiffcont 0.35 0.205 [expr {$width - 0.35}] 0.375
  rect li 0.2 0.13 [expr {$width - 0.2}] 0.45
  rect mcon 0.35 0.205 [expr {$width - 0.35}] 0.375
  rect nsubdiff 0.2 $ntap_y [expr {$width - 0.2}] [expr {$ntap_y + 0.34}]
  rect nsubdiffcont 0.35 [expr {$ntap_y + 0.085}] [expr {$width - 0.35}] [expr {$ntap_y + 0.255}]
  rect li 0.2 $ntap_y [expr {$width - 0.2}] [expr {$ntap_y + 0.34}]
  rect mcon 0.35 [expr {$ntap_y + 0.085}] [expr {$width - 0.35}] [expr {$ntap_y + 0.255}]
  pin VSS metal1 0 [lindex $vss_rail 0] $width [lindex $vss_rail 1]
  pin VDDA metal1 0 [lindex $vdda_rail 0] $width [lindex $vdda_rail 1]
}
