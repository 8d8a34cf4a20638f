units microns
cellname rename (UNNAMED) mf_core

# SIZES
set pair {w 15 l 1 nf 4}
set mirror {w 15 l 3 nf 1}
set tail {w 5 l 2 nf 4}
set diode {w 5 l 2 nf 1}
set pullup {w 1 l 0.5 nf 1}
set driver {w 20 l 1 nf 20}
set load {w 5 l 2 nf 12}                ;# one of three rows of M7
set rz_l 4.6
set plate_switch {w 10 l 0.5 nf 2}      ;# XSCC
set cc_side 21
set wake {
    XHP {w 15 l 1 nf 2}
    XHC {w 5 l 5 nf 1}
    XHPD {w 1 l 0.5 nf 1}
    XHM {w 1 l 2 nf 1}
    XHR {w 1 l 2 nf 1}
    XI1N {w 1 l 0.5 nf 1}
    XI2N {w 1 l 0.5 nf 1}
    XU4 {w 1 l 0.5 nf 1}
    XB2 {w 5 l 4 nf 1}
    XB3 {w 5 l 4 nf 1}
    XRD1 {w 1 l 0.5 nf 1}
    XR6 {w 22.2 l 1 nf 2}
    XNB {w 0.42 l 1 nf 1}
    XNA {w 0.42 l 1 nf 1}
    XFN2 {w 4 l 1 nf 1}
    XFN1 {w 4 l 1 nf 1}
    XON1 {w 2 l 2 nf 1}
    XON2 {w 2 l 2 nf 1}
    XFB {w 20 l 1 nf 2}
    XFA {w 20 l 1 nf 2}
    XFTS {w 5 l 0.5 nf 2}
    XFT {w 3 l 2 nf 12}
    XRP {w 5 l 2 nf 4}
    XSA {w 1 l 2 nf 1}
    XRS {w 4 l 0.5 nf 1}
    XOT {w 10 l 2 nf 2}
    XOS {w 2 l 0.5 nf 1}
    XOA {w 4 l 1 nf 1}
    XOB {w 4 l 1 nf 1}
    XSB {w 6.75 l 2 nf 2}
    XSBH {w 4 l 0.5 nf 1}
    XSBS {w 4 l 0.5 nf 1}
    XK4 {w 0.42 l 20 nf 1}
    XK3 {w 0.42 l 20 nf 1}
    XK2 {w 0.42 l 20 nf 1}
    XK1 {w 0.42 l 20 nf 1}
    XHT {w 2 l 2 nf 1}
    XHB {w 1 l 2 nf 1}
    XB1 {w 5 l 2 nf 1}
    XG1 {w 2 l 0.5 nf 1}
    XG2 {w 2 l 0.5 nf 1}
    XG3 {w 2 l 0.5 nf 1}
    XI1P {w 2 l 0.5 nf 1}
    XI2P {w 2 l 0.5 nf 1}
    XU2 {w 2 l 0.5 nf 1}
    XU3 {w 2 l 0.5 nf 1}
    XD7 {w 5 l 2 nf 1}
    XRF {w 0.42 l 2 nf 1}
    XU1B {w 1 l 0.5 nf 1}
    XU1 {w 1 l 0.5 nf 1}
}                                       ;# wake band, width per finger

# DRAWING PROCEDURES

source [file join [file dirname [info script]] draw.tcl]

# DEVICE CELLS
set pair_unit [generate pfet_g5v0d10v5 [concat $pair {guard 0}]]
set pair_dummy [generate pfet_g5v0d10v5 {w 15 l 1 nf 1 guard 0}]
set mirror_unit [generate nfet_g5v0d10v5 [concat $mirror {guard 0}]]
set tail_cell [generate pfet_g5v0d10v5 [concat $tail {guard 0}]]
set diode_cell [generate pfet_g5v0d10v5 [concat $diode {guard 0}]]
set pullup_cell [generate pfet_g5v0d10v5 [concat $pullup {guard 0}]]
set driver_cell [generate nfet_g5v0d10v5 [concat $driver {guard 0}]]
set load_cell [generate pfet_g5v0d10v5 [concat $load {guard 0}]]
set switch_cell [generate nfet_g5v0d10v5 [concat $plate_switch {guard 0}]]
set rz_cell [generate res_high_po_1p41 [list l $rz_l guard 0]]
set cc_cell [generate cap_mim_m3_1 [list w $cc_side l $cc_side nx 3 ny 3]]

# INPUT PAIR
# Units A (M1, gate INP) and B (M2, gate INN) in the order A B B A A B B A,
# with a dummy at each end, all in one n-well on TAIL.
set yp 22.0
set pitch 6.2
set order {A B B A A B B A}
set tail_y [expr {$yp - 3.5}]
set mir_y $yp
set n1_y [expr {$yp + 3.5}]
set last [expr {7 * $pitch}]
foreach role $order index {0 1 2 3 4 5 6 7} {
    set x [expr {$index * $pitch}]
    place $pair_unit pair_$role$index $x $yp
    foreach k {0 2 4} { drop [strip $x $pair $k] $tail_y 1.0 }
    foreach k {1 3} { drop [strip $x $pair $k] [expr {$role eq "A" ? $n1_y : $mir_y}] 1.0 }
    if {$role eq "A"} {
        lassign [gate_bar $x $yp $pair 1] bottom top
        via via1 [expr {$x - 0.3}] $bottom [expr {$x + 0.3}] $top
        set inp_y [list $bottom $top]
    } else {
        lassign [gate_bar $x $yp $pair -1] bottom top
        via via1 [expr {$x - 0.3}] $bottom [expr {$x + 0.3}] $top
        set inn_y [list $bottom $top]
    }
}
foreach x [list -4.265 [expr {$last + 4.265}]] side {left right} {
    place $pair_dummy pair_dummy_$side $x $yp
    tie $x $yp {w 15 l 1 nf 1} 1
    foreach k {0 1} { drop [strip $x {l 1 nf 1} $k] $tail_y 1.0 }
}
set pair_box [list -6.055 [expr {$yp - 9.0}] [expr {$last + 6.055}] [expr {$yp + 9.0}]]
ring n {*}$pair_box
lassign $pair_box x1 y1 x2 y2
rect nwell [expr {$x1 - 0.9}] [expr {$y1 - 0.9}] [expr {$x2 + 0.9}] [expr {$y2 + 0.9}]
band m2 [expr {$x1 - 0.5}] [expr {$x2 + 0.5}] $tail_y 1.0
foreach x [list [expr {$x1 - 0.5}] $x2] {
    via via1 $x [expr {$tail_y - 0.5}] [expr {$x + 0.5}] [expr {$tail_y + 0.5}]
}
band m2 [expr {[strip $pitch $pair 1] - 0.25}] [expr {[strip [expr {6 * $pitch}] $pair 3] + 0.25}] $mir_y 1.0
band m2 [expr {[strip 0 $pair 1] - 0.25}] 45.8 $n1_y 1.0
rect m2 -8.0 [lindex $inp_y 0] [expr {$last + 0.3}] [lindex $inp_y 1]
rect m2 -8.0 [lindex $inn_y 0] [expr {6 * $pitch + 0.3}] [lindex $inn_y 1]

# MIRROR
# M3 (diode) and M4 units in the order M3 M4 M4 M3 M3 M4 M4 M3 between two
# dummies; the dummies have gate, source and drain on VSS.
set ym 0.0
set mirror_pitch 4.4
set mirror_x0 1.9
set roles {dummy 3 4 4 3 3 4 4 3 dummy}
foreach role $roles index {0 1 2 3 4 5 6 7 8 9} {
    set x [expr {$mirror_x0 + $index * $mirror_pitch}]
    place $mirror_unit mirror_$role$index $x $ym
    drop [strip $x $mirror 0] [expr {$ym - 3.0}] 1.0
    switch $role {
        dummy {
            tie $x $ym $mirror -1
            drop [strip $x $mirror 1] [expr {$ym - 3.0}] 1.0
        }
        3 { jumper $x $ym $mirror 1 1 }
        4 { drop [strip $x $mirror 1] [expr {$ym + 3.0}] 1.0 }
    }
}
set first [expr {$mirror_x0 + $mirror_pitch}]
set final [expr {$mirror_x0 + 8 * $mirror_pitch}]
rect m1 [expr {[strip $first $mirror 0] - 0.115}] [expr {$ym + 7.66}] [expr {[strip $final $mirror 1] + 0.115}] [expr {$ym + 8.2}]
set mirror_box [list [expr {$mirror_x0 - 1.79 - 1.0}] [expr {$ym - 9.0}] [expr {$final + $mirror_pitch + 1.79 + 1.0}] [expr {$ym + 9.0}]]
ring p {*}$mirror_box
lassign $mirror_box x1 y1 x2 y2
band m2 [expr {$x1 - 0.5}] [expr {$x2 + 0.5}] [expr {$ym - 3.0}] 1.0
foreach x [list [expr {$x1 - 0.5}] $x2] {
    via via1 $x [expr {$ym - 3.5}] [expr {$x + 0.5}] [expr {$ym - 2.5}]
}
band m2 [expr {[strip [expr {$mirror_x0 + 2 * $mirror_pitch}] $mirror 1] - 0.25}] 45.8 [expr {$ym + 3.0}] 1.0

# MIR AND N1 BETWEEN THE ROWS
via via1 4.9 [expr {$ym + 7.66}] 5.5 [expr {$ym + 8.2}]
rect m2 4.9 [expr {$ym + 7.66}] 5.9 [expr {$ym + 9.1}]
via via2 5.3 [expr {$ym + 8.5}] 5.9 [expr {$ym + 9.1}]
rect m3 5.3 [expr {$ym + 8.5}] 5.9 [expr {$mir_y + 0.5}]
via via2 5.3 [expr {$mir_y - 0.5}] 5.9 [expr {$mir_y + 0.5}]
port_label MIR m3 5.3 12.0 5.9 13.0

via via2 45.2 [expr {$ym + 2.5}] 45.8 [expr {$ym + 3.5}]
rect m3 45.2 [expr {$ym + 2.5}] 45.8 [expr {$n1_y + 0.5}]
via via2 45.2 [expr {$n1_y - 0.5}] 45.8 [expr {$n1_y + 0.5}]
via via2 45.2 11.1 45.8 11.7

# TAIL, VBP DIODE AND POWER-DOWN PULL-UP
set yt 41.0
place $tail_cell m5 21.7 $yt
place $diode_cell md 30.0 $yt
place $pullup_cell mpu 33.5 $yt
set vdd_y [expr {$yt - 1.5}]
set tail_top_y [expr {$yt + 1.5}]
foreach k {0 2 4} { drop [strip 21.7 $tail $k] $vdd_y 0.8 }
foreach k {1 3} { drop [strip 21.7 $tail $k] $tail_top_y 0.8 }
drop [strip 30.0 $diode 0] $vdd_y 0.8
lassign [gate_bar 21.7 $yt $tail 1] bottom top
rect m1 [expr {[strip 21.7 $tail 0] + 0.2}] $bottom [expr {[strip 30.0 $diode 1] + 0.115}] $top
jumper 30.0 $yt $diode 1 1
via via1 30.0 $bottom 30.6 $top
set vbp_y [list [expr {$bottom - 0.06}] [expr {$top + 0.1}]]

# The pull-up reaches VDD and VBP on m2 because its strips are only 1 um long.
drop [strip 33.5 $pullup 0] $yt 0.5
rect m2 [expr {[strip 33.5 $pullup 0] - 0.25}] [expr {$vdd_y - 0.4}] [expr {[strip 33.5 $pullup 0] + 0.25}] [expr {$yt + 0.25}]
drop [strip 33.5 $pullup 1] $yt 0.5
rect m2 [expr {[strip 33.5 $pullup 1] - 0.25}] [expr {$yt - 0.25}] [expr {[strip 33.5 $pullup 1] + 0.25}] [lindex $vbp_y 1]
rect m1 33.27 [expr {$yt + 0.7}] 33.73 [expr {$yt + 4.0}]
via via1 33.25 [expr {$yt + 3.5}] 33.75 [expr {$yt + 4.0}]
rect m2 33.25 [expr {$yt + 3.5}] 33.75 [expr {$yt + 5.6}]
port_label PDB m2 33.25 [expr {$yt + 5.1}] 33.75 [expr {$yt + 5.6}] 8

set bias_box [list 15.975 [expr {$yt - 3.5}] 35.04 [expr {$yt + 4.3}]]
ring n {*}$bias_box
lassign $bias_box x1 y1 x2 y2
rect nwell [expr {$x1 - 0.9}] [expr {$y1 - 0.9}] [expr {$x2 + 0.9}] [expr {$y2 + 0.9}]
band m2 [expr {$x1 - 0.5}] 59.2 $vdd_y 0.8
foreach x [list [expr {$x1 - 0.5}] $x2] {
    via via1 $x [expr {$vdd_y - 0.4}] [expr {$x + 0.5}] [expr {$vdd_y + 0.4}]
}
band m2 [expr {[strip 21.7 $tail 1] - 0.25}] [expr {[strip 21.7 $tail 3] + 0.25}] $tail_top_y 0.8
port_label VDD m1 [expr {$x1 - 0.5}] [expr {$y2}] [expr {$x1 + 2.0}] [expr {$y2 + 0.5}] 1

# TAIL between the bias row and the pair
via via2 21.4 [expr {$tail_top_y - 0.4}] 22.0 [expr {$tail_top_y + 0.4}]
rect m3 21.4 [expr {$tail_y - 0.5}] 22.0 [expr {$tail_top_y + 0.4}]
via via2 21.4 [expr {$tail_y - 0.5}] 22.0 [expr {$tail_y + 0.5}]

# VBP LINE
# ICORE reaches the wake band on metal3 from the end of this line.
rect m2 30.0 [lindex $vbp_y 0] 41.5 [lindex $vbp_y 1]
via via2 40.2 [lindex $vbp_y 0] 40.8 [lindex $vbp_y 1]
via via2 33.2 [expr {$yt + 5.0}] 33.8 [expr {$yt + 5.6}]

# SECOND STAGE DRIVER M6
set x6 74.0
set y6 1.0
place $driver_cell m6 $x6 $y6
for {set k 0} {$k <= 20} {incr k} {
    drop [strip $x6 $driver $k] [expr {$k % 2 ? $y6 + 5.0 : $y6 - 5.0}] 3.0
}
lassign [gate_bar $x6 $y6 $driver 1] bottom top
via via1 [expr {[strip $x6 $driver 0] + 0.2}] $bottom [expr {[strip $x6 $driver 20] - 0.2}] $top
set n1_line [list $bottom $top]
set driver_box [list [expr {$x6 - 14.045}] [expr {$y6 - 11.0}] [expr {$x6 + 14.045}] [expr {$y6 + 11.5}]]
ring p {*}$driver_box
lassign $driver_box x1 y1 x2 y2
band m2 [expr {$x1 - 0.5}] [expr {$x2 + 0.5}] [expr {$y6 - 5.0}] 3.0
foreach x [list [expr {$x1 - 0.5}] $x2] {
    via via1 $x [expr {$y6 - 6.5}] [expr {$x + 0.5}] [expr {$y6 - 3.5}]
}
band m2 [expr {[strip $x6 $driver 1] - 0.25}] 91.0 [expr {$y6 + 5.0}] 3.0

# N1 FROM THE FIRST STAGE TO M6 AND RZ
rect m2 45.2 [lindex $n1_line 0] [expr {[strip $x6 $driver 20] - 0.2}] [lindex $n1_line 1]
port_label N1 m2 47.0 [lindex $n1_line 0] 48.0 [lindex $n1_line 1]

# NULLING RESISTOR
set xr 54.5
set yr 17.5
set rz_end [expr {$rz_l / 2.0 + 1.0}]
place $rz_cell rz $xr $yr
via via1 [expr {$xr - 0.3}] [expr {$yr - $rz_end - 0.5}] [expr {$xr + 0.3}] [expr {$yr - $rz_end + 0.5}]
rect m2 [expr {$xr - 0.3}] [lindex $n1_line 0] [expr {$xr + 0.3}] [expr {$yr - $rz_end + 0.5}]
set rz_box [list 53.0 [expr {$yr - $rz_l / 2.0 - 3.2}] 56.0 [expr {$yr + $rz_l / 2.0 + 3.2}]]
ring plv {*}$rz_box

# PLATE SWITCH XSCC
# NX runs up on metal2 to the middle strip; the outer strips (CP) and the gate
# (WB) climb to metal3 on either side of it.
set xs $xr
set ys 32.0
place $switch_cell xscc $xs $ys
via via1 [expr {$xr - 0.3}] [expr {$yr + $rz_end - 0.6}] [expr {$xr + 0.3}] [expr {$yr + $rz_end - 0.1}]
rect m2 [expr {$xs - 0.25}] [expr {$yr + $rz_end - 0.6}] [expr {$xs + 0.25}] 28.4
drop $xs 28.0 0.8
port_label NX m2 [expr {$xs - 0.25}] 24.0 [expr {$xs + 0.25}] 24.5
foreach k {0 2} { drop [strip $xs $plate_switch $k] 35.0 1.0 }
rect m2 [expr {[strip $xs $plate_switch 0] - 0.25}] 34.5 55.8 35.5
via via2 55.2 34.5 55.8 35.5
lassign [gate_bar $xs $ys $plate_switch 1] bottom top
via via1 53.9 $bottom 54.5 $top
rect m2 53.9 $bottom 54.5 38.3
via via2 53.9 37.7 54.5 38.3
set switch_box [list 52.68 25.7 56.32 38.3]
ring p {*}$switch_box

# VSS
rect m1 -1.39 -11.0 [expr {$x6 + 14.545}] -10.2
rect m1 -1.39 -10.2 44.79 -9.3
rect m1 52.5 -11.0 53.0 [lindex $rz_box 1]
rect m1 52.5 [lindex $rz_box 3] 53.0 [lindex $switch_box 1]
port_label VSS m1 -1.39 -11.0 0.61 -10.5 2

# SECOND STAGE LOAD M7
# Three rows of twelve fingers; G7 climbs to metal3 at the left end of each gate bar.
set load_rows {19.0 26.5 34.0}
foreach y $load_rows {
    place $load_cell m7_[lsearch $load_rows $y] $x6 $y
    for {set k 0} {$k <= 12} {incr k} {
        drop [strip $x6 $load $k] [expr {$k % 2 ? $y + 1.3 : $y - 1.3}] 0.8
    }
    lassign [gate_bar $x6 $y $load 1] bottom top
    via via1 60.5 $bottom 61.1 $top
    rect m2 60.5 $bottom 61.1 [expr {$top + 0.7}]
    via via2 60.5 [expr {$top + 0.2}] 61.1 [expr {$top + 0.7}]
    band m2 58.615 89.385 [expr {$y - 1.3}] 0.8
    via via1 58.615 [expr {$y - 1.7}] 59.115 [expr {$y - 0.9}]
    via via1 88.885 [expr {$y - 1.7}] 89.385 [expr {$y - 0.9}]
    band m2 [expr {[strip $x6 $load 1] - 0.25}] 91.0 [expr {$y + 1.3}] 0.8
    via via2 90.2 [expr {$y + 0.9}] 90.9 [expr {$y + 1.7}]
}
port_label ICORE m2 40.0 [lindex $vbp_y 0] 41.0 [lindex $vbp_y 1] 6
port_label G7 m3 60.5 46.0 61.1 47.0
set load_box [list 59.115 [expr {[lindex $load_rows 0] - 3.6}] 88.885 [expr {[lindex $load_rows end] + 3.6}]]
ring n {*}$load_box
lassign $load_box x1 y1 x2 y2
rect nwell [expr {$x1 - 0.9}] [expr {$y1 - 0.9}] [expr {$x2 + 0.9}] [expr {$y2 + 0.9}]
rect m2 58.6 $vdd_y 59.2 [expr {$vdd_y + 0.4}]
rect m2 58.6 [expr {$y2}] 59.2 [expr {$vdd_y + 0.4}]
via via1 58.615 [expr {$y2}] 59.115 [expr {$y2 + 0.5}]

# OUT
via via2 90.2 [expr {$y6 + 3.5}] 90.9 [expr {$y6 + 6.5}]
rect m3 90.0 [expr {$y6 + 3.5}] 92.2 [expr {[lindex $load_rows end] + 1.7}]
port_label OUT m3 90.0 20.0 91.0 21.0 5

# COMPENSATION CAPACITOR
# Nine units; the bottom plates are joined by one m3 sheet, the top plates by an
# m4 bar above the array that clears the bottom-plate stubs by 0.3 um.
set xc [expr {92.0 + 35.49}]
set yc [expr {-11.0 + 33.3}]
place $cc_cell cc $xc $yc
rect m3 92.0 [expr {$yc - 33.3}] [expr {$xc + 35.49}] [expr {$yc + 33.3}]
set bar_bottom [expr {$yc + 33.9 + 0.3}]
foreach offset {-25.05 -0.99 23.07} {
    rect m4 [expr {$xc + $offset}] [expr {$yc + 33.5}] [expr {$xc + $offset + 0.52}] [expr {$bar_bottom + 0.4}]
}
rect m4 55.0 $bar_bottom [expr {$xc + 23.59}] [expr {$bar_bottom + 0.8}]
via via3 55.2 $bar_bottom 55.8 [expr {$bar_bottom + 0.8}]

# INPUT LABELS
port_label INP m2 -8.0 [lindex $inp_y 0] -7.5 [lindex $inp_y 1] 3
port_label INN m2 -8.0 [lindex $inn_y 0] -7.5 [lindex $inn_y 1] 4
via via2 -7.3 [expr {[lindex $inp_y 0] - 0.08}] -6.7 [expr {[lindex $inp_y 1] + 0.08}]

# WAKE BAND
# Each device has gate contacts on its top end only. Its strips drop on metal1
# to the metal2 tracks below the row, its gate bar rises to the tracks above,
# and metal3 columns join a net's tracks from row to row.
set wiring {
    XHP {{HT HD HT} INP}
    XHC {{VSS VSS} HD}
    XHPD {{HD VSS} PD}
    XHM {{HD VSS} HB}
    XHR {{HB VSS} HB}
    XI1N {{HEADB VSS} HD}
    XI2N {{HEAD VSS} HEADB}
    XU4 {{NB VSS} PD}
    XB2 {{NB VSS} NB}
    XB3 {{VBP7 VSS} NB}
    XRD1 {{VR VSS} PD}
    XR6 {{VSS VR VSS} VR}
    XNB {{VSS NA} HEADB}
    XNA {{NA N1} W}
    XFN2 {{N1F VSS} FD}
    XFN1 {{FD VSS} FD}
    XON1 {{OD VSS} OD}
    XON2 {{CP VSS} OD}
    XFB {{FS N1F FS} N1}
    XFA {{FS FD FS} VR}
    XFTS {{FS FT FS} WB}
    XFT {{VDD FT VDD FT VDD FT VDD FT VDD FT VDD FT VDD} VBP}
    XRP {{VDD RS VDD RS VDD} G7}
    XSA {{RS VDD} VBP}
    XRS {{RS VR} WB}
    XOT {{VDD OT VDD} G7}
    XOS {{OT OS} WB}
    XOA {{OD OS} N1}
    XOB {{CP OS} CP}
    XSB {{VDD SB VDD} VBP}
    XSBH {{SB SH} HEADB}
    XSBS {{SH OUT} WB}
    XK4 {{TAIL K3} PDB}
    XK3 {{K3 K2} PDB}
    XK2 {{K2 K1} PDB}
    XK1 {{K1 VDD} PDB}
    XHT {{HT VDD} VBP}
    XHB {{HB VDD} VBP}
    XB1 {{VDD B1} VBP}
    XG1 {{B1 G1} PD}
    XG2 {{G1 NB} HEADB}
    XG3 {{G1 NB} W}
    XI1P {{HEADB VDD} HD}
    XI2P {{HEAD VDD} HEADB}
    XU2 {{VDD U2} HEAD}
    XU3 {{U2 VBP7} WB}
    XD7 {{VBP7 VDD} VBP7}
    XRF {{VBP7 G7} VSS}
    XU1B {{G7 U1} WB}
    XU1 {{U1 VDD} PDB}
}
set rows {
    tall {
        ht {XHP}
        n {XHC XHPD XHM XHR XI1N XI2N XU4 XB2 XB3 XRD1 XR6 TAP XNB XNA XFN2 XFN1 XON1 XON2}
        p {XOB XOA XOS XOT TAP XFB XFA XFTS XFT XRP XSA XRS XSB XSBH XSBS}
    }
    short {
        p {XHT XHB XI1P XI2P XU2 XU3 XD7 XRF XU1B XU1 XB1 XG1 XG2 XG3 XK4 XK3 XK2 XK1}
    }
}

# Track lines nearest the devices first; nets on one line share its height.
set lines(tall,sd) {{HT HB HEADB NB N1 CP OT FS RS SB OUT} {HEAD NA OS FT SH} {HD OD} {VBP7 FD} N1F {VSS VDD} VR}
set lines(tall,gate) {{INP HB NB W FD OD G7} {HD CP} {PD N1} VR WB VBP HEADB}
set lines(short,sd) {{HT U2 U1 B1 NB K3 K2 K1} {HEAD VBP7 G1} {HB TAIL} HEADB G7 VDD}
set lines(short,gate) {{HEAD VBP7 PD W} {HD VSS} HEADB VBP WB PDB}
set columns {
    HT -8.2 INP -7.0 HEAD 4.4 HD 6.2 VBP7 9.3 HB 12.5 HEADB 19.7 TAIL 21.7 PD 23.0 VSS 24.9 NB 26.1
    PDB 33.5 W 36.4 VR 37.9 VBP 40.5 N1 45.5 FD 50.3 WB 54.2 CP 55.5 OD 56.9 G7 60.8 OUT 144.4
}
set entries [dict create INP 29.58 TAIL 42.5 PDB 46.0 VBP 43.6 N1 25.5 WB 37.7 CP 34.5 G7 22.1 OUT 55.0]
set ports [dict create PD 7 HEAD 9 W 10 WB 11]

# PLACEMENT
# Devices stand on the row's base line 0.6 um apart, 1 um inside their group's
# tap ring. A group's own rail takes its via1 on the ring's left bar.
set rail [dict create ht HT n VSS p VDD]
set cells [dict create]
set row_bottom 59.0
set row_left -8.5
foreach {row groups} $rows {
    set sd_count [llength $lines($row,sd)]
    set gate_count [llength $lines($row,gate)]
    set inner_bottom [expr {$row_bottom + 0.5}]
    set base [expr {$inner_bottom + 2.05 + 0.8 * ($sd_count - 1)}]
    set height 0
    foreach {kind names} $groups {
        foreach name [lsearch -all -inline -not $names TAP] { set height [expr {max($height, [dict get $wake $name w])}] }
    }
    set gate_y [expr {$base + $height + 1.3}]
    set inner_top [expr {$gate_y + 0.8 * ($gate_count - 1) + 0.75}]
    for {set i 0} {$i < $sd_count} {incr i} {
        foreach net [lindex $lines($row,sd) $i] { set track($row,sd,$net) [expr {$base - 1.3 - 0.8 * $i}] }
    }
    for {set i 0} {$i < $gate_count} {incr i} {
        foreach net [lindex $lines($row,gate) $i] { set track($row,gate,$net) [expr {$gate_y + 0.8 * $i}] }
    }
    set x1 $row_left
    foreach {kind names} $groups {
        set x [expr {$x1 + 1.0}]
        foreach name $names {
            if {$name eq "TAP"} {
                tap_bar [expr {$kind eq "n" ? "p" : "n"}] [expr {$x + 0.4}] $base [expr {$x + 0.9}] [expr {$base + $height}] y
                set x [expr {$x + 1.9}]
                continue
            }
            set size [dict get $wake $name]
            set type [expr {$kind eq "n" ? "nfet_g5v0d10v5" : "pfet_g5v0d10v5"}]
            if {![dict exists $cells $type$size]} {
                dict set cells $type$size [generate $type [concat $size {guard 0 botc 0}]]
            }
            set nf [dict get $size nf]
            set half [expr {($nf * ([dict get $size l] + 0.29) + 0.29) / 2.0 + 0.185}]
            set x [expr {$x + $half}]
            set y [expr {$base + [dict get $size w] / 2.0}]
            place [dict get $cells $type$size] [string tolower $name] $x $y
            lassign [dict get $wiring $name] strips gate
            for {set k 0} {$k <= $nf} {incr k} {
                lappend pins($row,sd,[lindex $strips $k]) [list [strip $x $size $k] $y]
            }
            lassign [gate_bar $x $y $size 1] bottom top
            lappend pins($row,gate,$gate) [list $x $top]
            set x [expr {$x + $half + 0.6}]
        }
        set x2 [expr {$x + 0.4}]
        set net [dict get $rail $kind]
        ring [expr {$kind eq "n" ? "p" : "n"}] $x1 $inner_bottom $x2 $inner_top
        if {$kind ne "n"} {
            rect nwell [expr {$x1 - 0.9}] [expr {$inner_bottom - 0.9}] [expr {$x2 + 0.9}] [expr {$inner_top + 0.9}]
        }
        foreach channel {sd gate} {
            if {[info exists pins($row,$channel,$net)]} {
                lappend pins($row,$channel,$net) [list [expr {$x1 - 0.25}] {}]
            }
        }
        set group_box($row,$kind) [list $x1 $inner_bottom $x2 $inner_top]
        set x1 [expr {$x2 + 3.5}]
    }
    set row_bottom [expr {$inner_top + 4.5}]
}
set top_y [expr {$row_bottom - 3.0}]

# TRACKS AND PINS
# The follower output (N1F) reaches the N1 column on its own track.
foreach key [array names track] {
    lassign [split $key ,] row channel net
    set y $track($key)
    set xs {}
    foreach pin $pins($row,$channel,$net) {
        lassign $pin x from
        lappend xs $x
        if {$from eq ""} {
            via via1 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        } else {
            pin $x $from $y
        }
    }
    if {[dict exists $columns $net]} { lappend xs [dict get $columns $net] }
    if {$net eq "N1F"} { lappend xs 45.5 }
    band m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] $y 0.5
}
via via2 45.2 [expr {$track(tall,sd,N1F) - 0.25}] 45.8 [expr {$track(tall,sd,N1F) + 0.25}]

# COLUMNS
foreach {net x} $columns {
    set ys {}
    foreach key [array names track *,$net] {
        lappend ys $track($key)
        via via2 [expr {$x - 0.3}] [expr {$track($key) - 0.25}] [expr {$x + 0.3}] [expr {$track($key) + 0.25}]
    }
    if {[dict exists $entries $net]} { lappend ys [dict get $entries $net] }
    if {[dict exists $ports $net]} { lappend ys $top_y }
    rect m3 [expr {$x - 0.3}] [expr {[tcl::mathfunc::min {*}$ys] - 0.25}] [expr {$x + 0.3}] [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
}
dict for {net index} $ports {
    set x [dict get $columns $net]
    port_label $net m3 [expr {$x - 0.3}] [expr {$top_y - 0.25}] [expr {$x + 0.3}] [expr {$top_y + 0.25}] $index
}

# SUPPLY STRAPS
# VDD rises from the M7 ring and VSS from the switch ring, both on metal1.
lassign $group_box(tall,p) x1 y1 x2 y2
rect m1 75.0 37.6 75.5 $y1
rect m1 100.0 $y2 100.5 [lindex $group_box(short,p) 1]
rect m1 52.2 [lindex $switch_box 3] 52.7 [lindex $group_box(tall,n) 1]
port_label TAIL m3 21.4 35.0 22.0 36.0
port_label CP m3 55.2 45.0 55.8 46.0
set hd_x [dict get $columns HD]
port_label HD m3 [expr {$hd_x - 0.3}] [expr {$track(tall,sd,HD) - 0.25}] [expr {$hd_x + 0.3}] [expr {$track(tall,sd,HD) + 0.25}]

select top cell
gds write mf_core.gds
quit -noprompt
