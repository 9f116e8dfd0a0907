# FLOOR PLAN
set pitch 6.0
set order {0 14 1 13 2 12 3 11 4 10 5 9 6 8 7}     ;# stage k of each column 1 .. 15
set width [expr {17 * $pitch}]
set height 5.5

set vss_rail {0.05 0.53}
set yn 1.05                                        ;# nfet diffusion bottom
set x_line {1.63 1.86}                             ;# metal1, level with the output gate pad
set nwell_bottom 2.65
set yp 3.0                                         ;# pfet diffusion bottom
set vdda_rail {4.91 5.39}

source [file join [file dirname [info script]] common.tcl]

# SLICE
# Output inverter on the left, under the latch's d line; ratioed stage at the column centre, under the tap.
load mrt_restore_slice -silent
set x1 3.0
set x2 0.995

device xn1 nfet_01v8     $x1 $yn 1.26 0.15
device xp1 pfet_01v8_hvt $x1 $yp 0.42 1.5  topc 1 viagate 100
device xn2 nfet_01v8     $x2 $yn 0.42 0.15 topc 1 viagate 100
device xp2 pfet_01v8     $x2 $yp 1.68 0.15

rect poly [expr {$x1 - 0.075}] [up $yn 1.3] [expr {$x1 + 0.075}] [up $yp -0.08]
rect poly [expr {$x2 - 0.075}] [up $yn 0.8] [expr {$x2 + 0.075}] [up $yp -0.08]

# in: up to the hvt gate pad above the pfets
via1 $x1 [up $yp 0.74]
rect metal2 [expr {$x1 - 0.13}] 0 [expr {$x1 + 0.13}] [up $yp 0.9]

# x: both drains to the output gate pad
set xdn [expr {$x1 - 0.22}]
set xdp [expr {$x1 - 0.895}]
rect metal1 [expr {$x2 - 0.145}] [lindex $x_line 0] [expr {$xdn + 0.115}] [lindex $x_line 1]
rect metal1 [expr {$xdp - 0.115}] [lindex $x_line 0] [expr {$xdp + 0.115}] [up $yp 0.42]

# out
set xo [expr {$x2 - 0.22}]
via1 $xo [up $yn 0.21]
via1 $xo [up $yp 0.84]
rect metal2 [expr {$xo - 0.13}] [up $yn 0.05] [expr {$xo + 0.13}] $height

# sources
# The hvt source turns right before it rises, because the gate pad above it takes the metal1 beside it.
set xs2 [expr {$x2 + 0.22}]
set xs1 [expr {$x1 + 0.22}]
set xsp [expr {$x1 + 0.895}]
rect metal1 [expr {$xs2 - 0.115}] [lindex $vss_rail 1] [expr {$xs2 + 0.115}] [up $yn 0.42]
rect metal1 [expr {$xs1 - 0.115}] [lindex $vss_rail 1] [expr {$xs1 + 0.115}] [up $yn 1.26]
rect metal1 [expr {$xs2 - 0.115}] $yp [expr {$xs2 + 0.115}] [lindex $vdda_rail 0]
rect metal1 [expr {$xsp - 0.115}] $yp [expr {$xsp + 0.7}] [up $yp 0.42]
rect metal1 [expr {$xsp + 0.4}] $yp [expr {$xsp + 0.7}] [lindex $vdda_rail 0]

# BANK
load mrt_restore -silent
foreach k $order column {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
  set x0 [expr {$column * $pitch}]
  box [um $x0] 0 [um $x0] 0
  getcell mrt_restore_slice child 0 0 parent [um $x0] 0
  identify x$k
  select clear
  pin in$k metal2 [expr {$x0 + $x1 - 0.13}] 0 [expr {$x0 + $x1 + 0.13}] 0.6
  pin out$k metal2 [expr {$x0 + $xo - 0.13}] [expr {$height - 0.6}] [expr {$x0 + $xo + 0.13}] $height
}

# RAILS
rails $width 4.98 $nwell_bottom $height $vss_rail $vdda_rail

gds write mrt_restore
quit -noprompt
