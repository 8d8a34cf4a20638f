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
set pulldown {w 1 l 3 nf 1}             ;# M8
set rz_l 5.38
set cc_side 21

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
set pulldown_cell [generate nfet_g5v0d10v5 [concat $pulldown {guard 0}]]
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

# VBP to the second stage
rect m2 30.0 [lindex $vbp_y 0] 61.1 [lindex $vbp_y 1]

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

# N1 FROM THE FIRST STAGE TO M6, RZ AND M8
rect m2 45.2 [lindex $n1_line 0] [expr {[strip $x6 $driver 20] - 0.2}] [lindex $n1_line 1]
port_label N1 m2 47.0 [lindex $n1_line 0] 48.0 [lindex $n1_line 1]

# POWER-DOWN PULL-DOWN M8
set x8 54.5
set y8 5.0
place $pulldown_cell m8 $x8 $y8
set w8 [dict get $pulldown w]
drop [strip $x8 $pulldown 1] $y8 0.5
rect m2 [expr {[strip $x8 $pulldown 1] - 0.25}] [expr {$y8 - 0.25}] [expr {[strip $x8 $pulldown 1] + 0.25}] [lindex $n1_line 1]
# The tap ring and the VSS strap beside it follow M8's channel length.
set pd_left [expr {[strip $x8 $pulldown 0] - 1.105}]
set pd_right [expr {[strip $x8 $pulldown 1] + 1.105}]
rect m1 $pd_left [expr {$y8 - 0.4}] [expr {[strip $x8 $pulldown 0] + 0.115}] [expr {$y8 + 0.4}]
set pd_top [expr {$y8 - $w8 / 2.0 - 0.16}]
via via1 [expr {$x8 - 0.25}] [expr {$pd_top - 0.74}] [expr {$x8 + 0.25}] $pd_top
rect m2 [expr {$x8 - 0.25}] -11.0 [expr {$x8 + 0.25}] $pd_top
port_label PD m2 [expr {$x8 - 0.25}] -11.0 [expr {$x8 + 0.25}] -10.5 7
ring p $pd_left [expr {$pd_top - 1.34}] $pd_right [expr {$y8 + $w8 / 2.0 + 1.5}]

# NULLING RESISTOR
set yr 17.5
set rz_end [expr {$rz_l / 2.0 + 1.0}]
place $rz_cell rz $x8 $yr
via via1 [expr {$x8 - 0.3}] [expr {$yr - $rz_end - 0.5}] [expr {$x8 + 0.3}] [expr {$yr - $rz_end + 0.5}]
rect m2 [expr {$x8 - 0.3}] [lindex $n1_line 0] [expr {$x8 + 0.3}] [expr {$yr - $rz_end + 0.5}]
ring plv 53.0 [expr {$yr - $rz_l / 2.0 - 3.2}] 56.0 [expr {$yr + $rz_l / 2.0 + 3.2}]
set nx_y [climb $x8 [expr {$yr + $rz_end - 0.6}] 3]

# VSS
rect m1 -1.39 -11.0 [expr {$x6 + 14.545}] -10.2
rect m1 -1.39 -10.2 44.79 -9.3
rect m1 [expr {$pd_left - 0.5}] -11.0 $pd_left [expr {$pd_top - 1.34}]
rect m1 52.5 [expr {$y8 + $w8 / 2.0 + 1.5}] 53.0 [expr {$yr - $rz_l / 2.0 - 3.2}]
port_label VSS m1 -1.39 -11.0 0.61 -10.5 2

# SECOND STAGE LOAD M7
# Three rows of twelve fingers; VBP climbs to m3 at the left end of each gate bar.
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
rect m3 60.5 [expr {[lindex $load_rows 0] + 3.1}] 61.1 [lindex $vbp_y 1]
via via2 60.5 [lindex $vbp_y 0] 61.1 [lindex $vbp_y 1]
port_label ICORE m2 40.0 [lindex $vbp_y 0] 41.0 [lindex $vbp_y 1] 6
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
rect m4 [expr {$x8 - 0.3}] $bar_bottom [expr {$xc + 23.59}] [expr {$bar_bottom + 0.8}]
rect m4 [expr {$x8 - 0.3}] $nx_y [expr {$x8 + 0.3}] [expr {$bar_bottom + 0.8}]

# INPUT LABELS
port_label INP m2 -8.0 [lindex $inp_y 0] -7.5 [lindex $inp_y 1] 3
port_label INN m2 -8.0 [lindex $inn_y 0] -7.5 [lindex $inn_y 1] 4

select top cell
gds write mf_core.gds
quit -noprompt
