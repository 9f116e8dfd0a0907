# FLOOR PLAN
set pitch 6.0
set order {0 14 1 13 2 12 3 11 4 10 5 9 6 8 7}     ;# stage k of each column 1 .. 15
set width 112.5
set height 6.05

set vss_rail {0.05 0.53}
set yn 1.05                                        ;# nfet diffusion bottom
set p_line {2.05 2.35}
set pn_line {3.09 3.39}
set nwell_bottom 2.95
set yp 3.55                                        ;# pfet diffusion bottom
set vdda_rail {5.46 5.94}
set strobe_track {4.205 4.375}                     ;# li, level with the pfets' top gate pads
set sdn_track {4.65 4.95}                          ;# metal2
set line_start 6.5

source [file join [file dirname [info script]] common.tcl]

# SLICE
# Transmission gate on the left, keeper in the middle, inverter on the right.
load mrt_latch_slice -silent
set c [expr {$pitch / 2.0}]
set xt [expr {$c - 2.005}]
set xi [expr {$c + 2.005}]

device xn_t nfet_01v8 $xt $yn 0.84 0.15 topc 1 viagate 100
device xn_k nfet_01v8 $c  $yn 0.42 2    botc 1
device xn_i nfet_01v8 $xi $yn 0.42 0.15
device xp_t pfet_01v8 $xt $yp 0.84 0.15 botc 1 viagate 100
device xp_k pfet_01v8 $c  $yp 0.42 2
device xp_i pfet_01v8 $xi $yp 0.42 0.15 topc 1

rect poly [expr {$c - 1.0}] [up $yn 0.5] [expr {$c + 1.0}] [up $yp -0.08]
rect poly [expr {$xi - 0.075}] [up $yn 0.5] [expr {$xi + 0.075}] [up $yp -0.08]

# d
set xd [expr {$xt - 0.22}]
via1 $xd [up $yn 0.21]
via1 $xd [up $yp 0.21]
rect metal2 [expr {$xd - 0.13}] 0 [expr {$xd + 0.13}] [up $yp 0.37]

# q
set xq [expr {$xt + 0.22}]
set xk [expr {$c - 1.145}]
via1 $xq [up $yn 0.63]
via1 $xq [up $yp 0.63]
rect metal2 [expr {$xq - 0.13}] [up $yn 0.47] [expr {$xq + 0.13}] $height
# Full-height metal1 on the q drains: Magic checks this cell's own paint alone, where
# the via pad and the bridge would leave a 0.1 um notch.
foreach y [list $yn $yp] {
  rect metal1 [expr {$xq - 0.13}] $y [expr {$xq + 0.13}] [up $y 0.84]
  rect metal1 [expr {$xq - 0.115}] [up $y 0.05] [expr {$xk + 0.115}] [up $y 0.37]
}
rect li [expr {$xk - 0.085}] [up $yp 0.4] [expr {$xk + 0.085}] [up $yp 0.825]
rect li [expr {$xk - 0.085}] [up $yp 0.655] [expr {$xi + 0.1}] [up $yp 0.825]

# qb
set xqb [expr {$xi + 0.22}]
rect li [expr {$xqb - 0.085}] [up $yn 0.4] [expr {$xqb + 0.085}] [up $yp 0.02]
rect li [expr {$c + 0.9}] [up $yn -0.36] [expr {$xqb + 0.085}] [up $yn -0.19]
rect li [expr {$xqb - 0.085}] [up $yn -0.36] [expr {$xqb + 0.085}] [up $yn 0.02]

# sources
rect metal1 [expr {$c + 1.03}] [lindex $vss_rail 1] [expr {$xi - 0.105}] [up $yn 0.42]
rect metal1 [expr {$c + 1.03}] $yp [expr {$xi - 0.105}] [lindex $vdda_rail 0]

# PULSE GENERATOR
# Beyond column 16: output inverter, NAND (sdn input, then strobe input), delay chain D3, D2, D1.
load mrt_latch -silent
set xo [expr {17 * $pitch + 0.865}]
set xb [expr {$xo + 1.08}]
set xa [expr {$xb + 1.08}]
set x3 [expr {$xa + 1.755}]
set x2 [expr {$x3 + 2.08}]
set x1 [expr {$x2 + 2.08}]

device xn_p  nfet_01v8 $xo $yn 0.84 0.15
device xp_p  pfet_01v8 $xo $yp 1.68 0.15 botc 1 viagate 100
device xn_b  nfet_01v8 $xb $yn 0.84 0.15
device xp_b  pfet_01v8 $xb $yp 0.42 0.15 topc 1 viagate 100
device xn_a  nfet_01v8 $xa $yn 0.84 0.15
device xp_a  pfet_01v8 $xa $yp 0.42 0.15 topc 1
# polycov 20 keeps an L = 1 gate pad to one contact, so the drain beside it can pass on li.
device xn_d3 nfet_01v8 $x3 $yn 0.42 1 botc 1 polycov 20
device xp_d3 pfet_01v8 $x3 $yp 0.42 1
device xn_d2 nfet_01v8 $x2 $yn 0.42 1 botc 1 polycov 20
device xp_d2 pfet_01v8 $x2 $yp 0.42 1
device xn_d1 nfet_01v8 $x1 $yn 0.42 1
device xp_d1 pfet_01v8 $x1 $yp 0.42 1 topc 1 polycov 20

foreach x [list $xo $xb $xa] {
  rect poly [expr {$x - 0.075}] [up $yn 0.9] [expr {$x + 0.075}] [up $yp -0.08]
}
foreach x [list $x3 $x2 $x1] {
  rect poly [expr {$x - 0.5}] [up $yn 0.5] [expr {$x + 0.5}] [up $yp -0.08]
}

# p
set xp [expr {$xo - 0.22}]
via1 $xp [up $yn 0.42]
via1 $xp [up $yp 0.84]
rect metal2 [expr {$xp - 0.13}] [up $yn 0.26] [expr {$xp + 0.13}] [up $yp 1.0]
rect metal1 [expr {$xp - 0.115}] $yn [expr {$xp + 0.115}] [lindex $p_line 1]

# pn
set xpn [expr {$xa + 0.22}]
via1 $xpn [up $yn 0.42]
via1 $xpn [expr {([lindex $pn_line 0] + [lindex $pn_line 1]) / 2.0}]
via1 [expr {$xa - 0.22}] [up $yp 0.21]
rect metal2 [expr {$xpn - 0.13}] [up $yn 0.26] [expr {$xpn + 0.13}] [up $yp 0.37]
rect metal2 [expr {$xa - 0.35}] [up $yp 0.05] [expr {$xpn + 0.13}] [up $yp 0.37]
rect metal1 [expr {$xb + 0.105}] $yp [expr {$xa - 0.105}] [up $yp 0.42]

# na
rect metal1 [expr {$xb + 0.105}] $yn [expr {$xa - 0.105}] [up $yn 0.84]

# sdn
set xs [expr {$x3 - 0.645}]
rect li [expr {$xs - 0.085}] $yn [expr {$xs + 0.085}] [up $yp 0.44]
via1 $xs [up $yp 0.21]
via1 $xb [up $yp 0.74]
rect metal2 [expr {$xs - 0.13}] [up $yp 0.05] [expr {$xs + 0.13}] [lindex $sdn_track 1]
rect metal2 [expr {$xb - 0.13}] [up $yp 0.58] [expr {$xb + 0.13}] [lindex $sdn_track 1]
rect metal2 [expr {$xb - 0.13}] [lindex $sdn_track 0] [expr {$xs + 0.13}] [lindex $sdn_track 1]

# s2 and s1: each drain down to the next gate's pad below the nfet
foreach {x next} [list $x2 $x3 $x1 $x2] {
  set xdrain [expr {$x - 0.645}]
  rect li [expr {$xdrain - 0.085}] [up $yn -0.36] [expr {$xdrain + 0.085}] [up $yp 0.44]
  rect li $next [up $yn -0.36] [expr {$xdrain + 0.085}] [up $yn -0.19]
}

# strobe
rect li [expr {$xa - 0.1}] [lindex $strobe_track 0] [expr {$x1 + 0.1}] [lindex $strobe_track 1]
mcon $x1 [up $yp 0.74]
via1 $x1 [up $yp 0.74]
rect metal2 [expr {$x1 - 0.13}] [up $yp 0.58] [expr {$x1 + 0.13}] $height

# sources
# xp_b reaches VDDA through the source of xp_p, because its own top gate pad carries sdn on metal1.
rect metal1 [expr {$xo + 0.105}] [lindex $vss_rail 1] [expr {$xb - 0.105}] [up $yn 0.84]
rect metal1 [expr {$xo + 0.105}] $yp [expr {$xb - 0.105}] [up $yp 0.42]
rect metal1 [expr {$xo + 0.105}] $yp [expr {$xo + 0.335}] [lindex $vdda_rail 0]
rect metal1 [expr {$xa + 0.105}] $yp [expr {$xa + 0.335}] [lindex $vdda_rail 0]
foreach x [list $x3 $x2 $x1] {
  rect metal1 [expr {$x + 0.53}] [lindex $vss_rail 1] [expr {$x + 0.76}] [up $yn 0.42]
  rect metal1 [expr {$x + 0.53}] $yp [expr {$x + 0.76}] [lindex $vdda_rail 0]
}

# BANK
foreach k $order column {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
  set x0 [expr {$column * $pitch}]
  box [um $x0] 0 [um $x0] 0
  getcell mrt_latch_slice child 0 0 parent [um $x0] 0
  identify x$k
  select clear
  pin d$k metal2 [expr {$x0 + $xd - 0.13}] 0 [expr {$x0 + $xd + 0.13}] 0.6
  pin q$k metal2 [expr {$x0 + $xq - 0.13}] [expr {$height - 0.6}] [expr {$x0 + $xq + 0.13}] $height
}

# LINES AND RAILS
rect metal1 $line_start [lindex $p_line 0] [expr {$xp + 0.115}] [lindex $p_line 1]
rect metal1 $line_start [lindex $pn_line 0] [expr {$xpn + 0.13}] [lindex $pn_line 1]
rails $width 5.53 $nwell_bottom $height $vss_rail $vdda_rail
pin strobe metal2 [expr {$x1 - 0.13}] [expr {$height - 0.6}] [expr {$x1 + 0.13}] $height

gds write mrt_latch
quit -noprompt
