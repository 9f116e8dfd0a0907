# FEED DEVICE
set feed_w 4
set feed_l 10
set feed_nf 1

# FLOOR PLAN (um)
set pitch 6.0
set columns 17
set height 9.8
set order {0 14 1 13 2 12 3 11 4 10 5 9 6 8 7}
set feed_room 24.0                      ;# right of the row, about four footprints of this feed

set y_n 1.7                             ;# nfet centres
set y_p 6.8                             ;# pfet centres
set x_out 3.0                           ;# tap line (stage output y) and a-gate line, within a slice
set x_a 3.445                           ;# na under pa
set x_nb 4.75
set x_pb 2.15
set tracks {2.80 3.35 3.90 4.45}        ;# tap tracks, lower edges
set b_track 5.00                        ;# b inputs: en in column 1, VDDA elsewhere
set track_h 0.26

foreach k $order column {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
    set col($k) $column
}

proc centre {column} {
    global pitch x_out
    return [expr {$column * $pitch + $x_out}]
}

# DRAWING HELPERS
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# One generator call for each distinct device; every other copy is placed from that cell, so the
# slices hold the same cells. Devices are placed by their centre.
proc device {name type w l x y {nf 1}} {
    global cells
    set key $type/$w/$l/$nf
    if {![info exists cells($key)]} {
        box 0 0 0 0
        set p [sky130::sky130_fd_pr__${type}_defaults]
        dict set p w $w
        dict set p l $l
        dict set p nf $nf
        dict set p guard 0
        magic::gencell sky130::sky130_fd_pr__$type $name {*}$p
        set cells($key) [instance list celldef $name]
        select cell $name
        delete
    }
    box 0 0 0 0
    getcell $cells($key) child 0 0 parent ${x}um ${y}um
    identify $name
}

load mrt_ring -silent

# STAGE SLICE
proc devices {column} {
    global pitch y_n y_p x_a x_nb x_pb
    set x0 [expr {$column * $pitch}]
    device na_$column nfet_01v8 0.8 0.6 [expr {$x0 + $x_a}] $y_n
    device nb_$column nfet_01v8 1 0.15 [expr {$x0 + $x_nb}] $y_n
    device pa_$column pfet_01v8 1.8 0.6 [expr {$x0 + $x_a}] $y_p
    device pb_$column pfet_01v8 0.42 0.15 [expr {$x0 + $x_pb}] $y_p
}

# source and drain wiring common to stages: pfet sources up to vp, nb source down to VSS, node m
proc sources {x0} {
    global y_n y_p
    rect metal1 [expr {$x0 + 1.45}] [expr {$y_p - 0.21}] [expr {$x0 + 2.045}] [expr {$y_p + 0.21}]
    rect metal1 [expr {$x0 + 1.45}] [expr {$y_p - 0.21}] [expr {$x0 + 1.7}] 9.1
    rect metal1 [expr {$x0 + 3.775}] [expr {$y_p + 0.6}] [expr {$x0 + 4.3}] [expr {$y_p + 0.9}]
    rect metal1 [expr {$x0 + 4.05}] [expr {$y_p + 0.6}] [expr {$x0 + 4.3}] 9.1
    rect metal1 [expr {$x0 + 4.855}] [expr {$y_n - 0.5}] [expr {$x0 + 5.45}] [expr {$y_n - 0.2}]
    rect metal1 [expr {$x0 + 5.19}] 0.5 [expr {$x0 + 5.45}] [expr {$y_n - 0.2}]
    rect metal1 [expr {$x0 + 3.775}] [expr {$y_n - 0.15}] [expr {$x0 + 4.645}] [expr {$y_n + 0.15}]
}

proc stage {k} {
    global col pitch y_n y_p x_out x_nb x_pb b_track track_h height
    set column $col($k)
    set x0 [expr {$column * $pitch}]
    set xo [expr {$x0 + $x_out}]
    devices $column
    sources $x0

    # output y: pb drain to pa drain, tap line up to the top edge
    rect metal1 [expr {$x0 + 2.255}] [expr {$y_p - 0.15}] [expr {$x0 + 3.115}] [expr {$y_p + 0.15}]
    foreach y [list $y_n $y_p] {
        rect metal1 [expr {$xo - 0.15}] [expr {$y - 0.2}] [expr {$xo + 0.15}] [expr {$y + 0.2}]
        square via1 $xo $y 0.26
    }
    rect metal2 [expr {$xo - 0.13}] [expr {$y_n - 0.2}] [expr {$xo + 0.13}] $height
    pin ph$k metal2 [expr {$xo - 0.13}] [expr {$height - 0.26}] [expr {$xo + 0.13}] $height

    # input a: na gate to pa gate on li, under the tap line
    rect locali [expr {$xo - 0.085}] [expr {$y_n + 0.59}] [expr {$x0 + 3.745}] [expr {$y_n + 0.76}]
    rect locali [expr {$xo - 0.085}] [expr {$y_p - 1.305}] [expr {$x0 + 3.745}] [expr {$y_p - 1.135}]
    rect locali [expr {$xo - 0.085}] [expr {$y_n + 0.59}] [expr {$xo + 0.085}] [expr {$y_p - 1.135}]

    # input b: both gates to the b track
    set yb [expr {$b_track + $track_h / 2}]
    set xb [expr {$x0 + $x_nb}]
    rect locali [expr {$xb - 0.085}] [expr {$y_n + 0.69}] [expr {$xb + 0.085}] [expr {$b_track + $track_h}]
    square viali $xb $yb 0.17
    rect metal1 [expr {$x0 + $x_pb - 0.145}] [expr {$b_track + 0.1}] [expr {$x0 + $x_pb + 0.145}] [expr {$y_p - 0.415}]

    # unused gate pads of the minimum devices, widened to the metal1 minimum area
    rect metal1 [expr {$x0 + $x_pb - 0.145}] [expr {$y_p + 0.415}] [expr {$x0 + $x_pb + 0.145}] [expr {$y_p + 0.78}]
    rect metal1 [expr {$xb - 0.28}] [expr {$y_n + 0.66}] [expr {$xb + 0.145}] [expr {$y_n + 0.89}]
    rect metal1 [expr {$xb - 0.28}] [expr {$y_n - 0.89}] [expr {$xb + 0.145}] [expr {$y_n - 0.66}]
}

# Dummy slice: every terminal of a dummy device on its rail, so the extraction shows shorted devices.
proc dummy {column} {
    global pitch y_p
    set x0 [expr {$column * $pitch}]
    devices $column
    rect metal1 [expr {$x0 + 2.8}] 0.5 [expr {$x0 + 5.45}] 2.59
    rect metal1 [expr {$x0 + 1.45}] [expr {$y_p - 1.335}] [expr {$x0 + 4.3}] 9.1
}

# STAGES
foreach k $order {
    stage $k
}
dummy 0
dummy 16

# STAGE TO STAGE WIRES
# Each tap runs 2 pitches of metal1 on its own track, from the tap line of stage k (via1) to the a-gate
# line of stage k+1 (mcon), both at the column centre. The turns 7 -> 8 and 14 -> 0 join neighbouring
# columns, so their track runs on by one more pitch to carry the same wire as the others.
proc track_of {k} {
    if {$k == 7 || $k == 14} {
        return 1
    }
    if {$k < 7} {
        return [expr {$k % 2}]
    }
    return [expr {2 + $k % 2}]
}

foreach k $order {
    set next [expr {($k + 1) % 15}]
    set from [centre $col($k)]
    set to [centre $col($next)]
    set left [expr {min($from, $to)}]
    set right [expr {max($from, $to)}]
    if {$k == 7} {
        set right [centre 16]
    }
    if {$k == 14} {
        set left [centre 0]
    }
    set y [lindex $tracks [track_of $k]]
    set yc [expr {$y + $track_h / 2}]
    rect metal1 [expr {$left - 0.25}] $y [expr {$right + 0.25}] [expr {$y + $track_h}]
    square via1 $from $yc 0.26
    square viali $to $yc 0.17
}

# RAILS
set row_end [expr {$columns * $pitch}]
rect metal1 0.14 0.12 [expr {$row_end - 0.14}] 0.6
rect psd 0.5 0.19 [expr {$row_end - 0.5}] 0.53
rect psc 0.7 0.275 [expr {$row_end - 0.7}] 0.445
rect locali 0.5 0.19 [expr {$row_end - 0.5}] 0.53
rect viali 0.7 0.275 [expr {$row_end - 0.7}] 0.445
pin VSS metal1 0.14 0.12 1.0 0.6

rect nwell 0.3 [expr {$y_p - 1.4}] [expr {$row_end - 0.3}] 9.6
rect nsd 0.5 9.08 [expr {$row_end - 0.5}] 9.42
rect nsc 0.7 9.165 [expr {$row_end - 0.7}] 9.335
rect locali 0.5 9.08 [expr {$row_end - 0.5}] 9.42
rect viali 0.7 9.165 [expr {$row_end - 0.7}] 9.335

# b track: en for stage 0, VDDA for the others
rect metal1 0.14 $b_track [expr {[centre 1] + 1.95}] [expr {$b_track + $track_h}]
pin en metal1 0.14 $b_track 0.6 [expr {$b_track + $track_h}]
set vdda_start [expr {2 * $pitch + $x_pb - 0.35}]
set vdda_end [expr {$row_end + 0.5}]
rect metal1 $vdda_start $b_track $vdda_end [expr {$b_track + $track_h}]

# FEED
# pfet_01v8_lvt in its own n-well on VDDA: drain (left) to the vp rail, source (right) to VDDA, gate pb
set x_f [expr {$row_end + 1.6 + $feed_l / 2.0 + 0.47}]
set y_f 4.9
set half_w [expr {$feed_w / 2.0}]
set x_d [expr {$x_f - $feed_l / 2.0 - 0.145}]
set x_s [expr {$x_f + $feed_l / 2.0 + 0.145}]
set x_tap [expr {$x_s + 0.8}]
if {$y_f + $half_w + 0.5 > 9.0 || $x_tap + 0.6 > $row_end + $feed_room} {
    puts "mrt_ring: the feed does not fit beside the row"
    quit -noprompt
}
if {$feed_nf != 1} {
    puts "mrt_ring: the feed's source and drain wiring is drawn for one finger"
    quit -noprompt
}
device xfeed pfet_01v8_lvt $feed_w $feed_l $x_f $y_f $feed_nf
rect nwell [expr {$row_end + 1.3}] [expr {$y_f - $half_w - 0.6}] [expr {$x_tap + 0.6}] [expr {$y_f + $half_w + 0.6}]

rect metal1 0.14 9.01 [expr {$x_d - 0.3}] 9.49
rect metal1 [expr {$x_d - 0.6}] [expr {$y_f + $half_w - 0.4}] [expr {$x_d + 0.115}] [expr {$y_f + $half_w}]
rect metal1 [expr {$x_d - 0.6}] [expr {$y_f + $half_w - 0.4}] [expr {$x_d - 0.3}] 9.49

rect nsd [expr {$x_tap - 0.17}] [expr {$y_f - $half_w}] [expr {$x_tap + 0.17}] [expr {$y_f + $half_w}]
rect nsc [expr {$x_tap - 0.085}] [expr {$y_f - $half_w + 0.2}] [expr {$x_tap + 0.085}] [expr {$y_f + $half_w - 0.2}]
rect locali [expr {$x_tap - 0.17}] [expr {$y_f - $half_w}] [expr {$x_tap + 0.17}] [expr {$y_f + $half_w}]
rect viali [expr {$x_tap - 0.085}] [expr {$y_f - $half_w + 0.2}] [expr {$x_tap + 0.085}] [expr {$y_f + $half_w - 0.2}]
rect metal1 [expr {$x_tap - 0.2}] [expr {$y_f - $half_w}] [expr {$x_tap + 0.2}] [expr {$y_f + $half_w}]
rect metal1 [expr {$x_s - 0.115}] [expr {$y_f - 0.3}] [expr {$x_tap + 0.2}] [expr {$y_f + 0.3}]
pin VDDA metal1 [expr {$x_tap - 0.2}] [expr {$y_f - 0.3}] [expr {$x_tap + 0.2}] [expr {$y_f + 0.3}]

# VDDA from the feed's source to the b track, over the feed on metal2
set yb [expr {$b_track + $track_h / 2}]
rect metal2 [expr {$vdda_end - 0.5}] $b_track [expr {$x_s + 0.2}] [expr {$b_track + $track_h}]
square via1 [expr {$vdda_end - 0.3}] $yb 0.26
rect metal1 [expr {$x_s - 0.15}] [expr {$b_track - 0.03}] [expr {$x_s + 0.15}] [expr {$b_track + $track_h + 0.03}]
square via1 $x_s $yb 0.26

set y_gate [expr {$y_f + $half_w + 0.205}]
rect metal1 [expr {$x_f - 0.3}] $y_gate [expr {$x_f + 0.3}] 9.49
pin pb metal1 [expr {$x_f - 0.3}] 9.01 [expr {$x_f + 0.3}] 9.49
rect metal1 [expr {$x_f + 1.5}] 9.01 [expr {$x_f + 2.0}] 9.49
pin nb metal1 [expr {$x_f + 1.5}] 9.01 [expr {$x_f + 2.0}] 9.49

# RAIL CAPACITOR
# The 8 x 8 um MIM sits over columns 7 and 8. Its bottom plate (VSS) is part of a metal3 sheet over the
# whole row, so every tap line sees the same metal above it.
set x_mim 50.0
set y_mim 4.3
device xcrail cap_mim_m3_1 8 8 $x_mim $y_mim
rect metal3 0.3 0.1 [expr {$row_end - 0.3}] 8.5

# sheet to the VSS rail at the column edges, none under the MIM
for {set column 0} {$column <= $columns} {incr column} {
    set x [expr {$column * $pitch}]
    if {abs($x - $x_mim) < 6.0} {
        continue
    }
    set x [expr {min(max($x, 0.6), $row_end - 0.6)}]
    rect metal2 [expr {$x - 0.2}] 0.15 [expr {$x + 0.2}] 0.57
    square via1 $x 0.36 0.26
    square via2 $x 0.36 0.3
}

# Top plate (vp) to the vp rail between the tap lines of columns 6 and 7: the stack's metal3 must stay
# 1.34 um from the MIM.
set x_v 42.0
rect metal4 [expr {$x_v - 0.3}] 7.5 [expr {$x_mim - 4.0}] 8.0
rect metal4 [expr {$x_v - 0.3}] 7.5 [expr {$x_v + 0.3}] 9.49
rect metal3 [expr {$x_v - 0.3}] 9.01 [expr {$x_v + 0.3}] 9.49
rect metal2 [expr {$x_v - 0.3}] 9.01 [expr {$x_v + 0.3}] 9.49
square via1 $x_v 9.25 0.26
square via2 $x_v 9.25 0.3
square via3 $x_v 9.25 0.34

# OUTLINE
# The abutment box, written as the boundary layer, takes in the room kept for the feed. FIXED_BBOX is
# given in lambda (0.01 um), not in um.
property FIXED_BBOX "0 0 [expr {round(($row_end + $feed_room) * 100)}] [expr {round($height * 100)}]"

select clear
gds write mrt_ring.gds
quit -noprompt
