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
