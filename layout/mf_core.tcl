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
    XB3 {w 4.75 l 4 nf 1}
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
set chop {
    CH_IN {w 3 l 0.5 nf 1}
    CH_OUT {w 1 l 0.5 nf 1}
    TIE {w 1 l 0.5 nf 1}
    DUMMY {w 1 l 0.5 nf 1}
}                                       ;# mf_chop, by group
set loop {
    MSE {w 2 l 0.5 nf 1}
    MST {w 2 l 2 nf 1}
    MS1 {w 16 l 1 nf 1}
    MS2 {w 16 l 1 nf 1}
    MR1 {w 0.42 l 1 nf 1}
    MR2 {w 0.42 l 1 nf 1}
    MAT {w 1 l 2 nf 1}
    MA1 {w 10 l 2 nf 1}
    MA2 {w 10 l 2 nf 1}
    MCT {w 2.5 l 2 nf 1}
    MC1 {w 2 l 8 nf 1}
    MC2 {w 2 l 8 nf 1}
    MZ1 {w 0.42 l 0.5 nf 1}
    MZ2 {w 0.42 l 0.5 nf 1}
    MD1 {w 0.42 l 0.5 nf 1}
    MD2 {w 0.42 l 0.5 nf 1}
    MD3 {w 0.42 l 0.5 nf 1}
    MD4 {w 0.42 l 0.5 nf 1}
    MMA {w 4 l 2 nf 1}
    MMB {w 4 l 2 nf 1}
    MW1 {w 0.42 l 0.5 nf 1}
    MW2 {w 0.42 l 0.5 nf 1}
    MW3 {w 0.42 l 0.5 nf 1}
    MW4 {w 0.42 l 0.5 nf 1}
    ML1 {w 1 l 2 nf 1}
    ML2 {w 1 l 2 nf 1}
    MHD {w 0.42 l 0.5 nf 1}
    MOA {w 0.42 l 0.5 nf 1}
    MOB {w 0.42 l 0.5 nf 1}
}                                       ;# mf_rrl
set loop_caps {CS1 8 CS2 8 CI 8}        ;# MIM side; CI is two units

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

# FLOORPLAN
# The second stage and Cc stand this far right of where they stood before the
# chopper, to leave room for CH_OUT between the first stage and Rz.
set east 25.0

# INPUT PAIR
# Units A (M1, gate GP) and B (M2, gate GN) in the order A B B A A B B A,
# with a dummy at each end, all in one n-well on TAIL.
set yp 22.0
set pitch 6.2
set order {A B B A A B B A}
set tail_y [expr {$yp - 3.5}]
set dn_y [expr {$yp - 0.8}]
set dp_y [expr {$yp + 0.8}]
set last [expr {7 * $pitch}]
foreach role $order index {0 1 2 3 4 5 6 7} {
    set x [expr {$index * $pitch}]
    place $pair_unit pair_$role$index $x $yp
    foreach k {0 2 4} { drop [strip $x $pair $k] $tail_y 1.0 }
    foreach k {1 3} { drop [strip $x $pair $k] [expr {$role eq "A" ? $dp_y : $dn_y}] 1.0 }
    if {$role eq "A"} {
        lassign [gate_bar $x $yp $pair 1] bottom top
        via via1 [expr {$x - 0.3}] $bottom [expr {$x + 0.3}] $top
        set gp_y [list $bottom $top]
    } else {
        lassign [gate_bar $x $yp $pair -1] bottom top
        via via1 [expr {$x - 0.3}] $bottom [expr {$x + 0.3}] $top
        set gn_y [list $bottom $top]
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
set pair_right $x2
band m2 [expr {[strip 0 $pair 1] - 0.25}] $pair_right $dp_y 1.0
band m2 [expr {[strip $pitch $pair 1] - 0.25}] $pair_right $dn_y 1.0
port_label DP m2 43.0 [expr {$dp_y - 0.5}] 44.0 [expr {$dp_y + 0.5}]
port_label DN m2 43.0 [expr {$dn_y - 0.5}] 44.0 [expr {$dn_y + 0.5}]

# MIRROR
# M3 (drains on DA) and M4 (drains on DB) units in the order M3 M4 M4 M3 M3 M4
# M4 M3 between two dummies; the dummies have gate, source and drain on VSS.
set ym 0.0
set mirror_pitch 4.4
set mirror_x0 1.9
set da_y [expr {$ym + 4.5}]
set db_y [expr {$ym + 2.0}]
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
        3 { drop [strip $x $mirror 1] $da_y 1.0 }
        4 { drop [strip $x $mirror 1] $db_y 1.0 }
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
set da_x0 [expr {[strip $first $mirror 1] - 0.25}]
set db_x0 [expr {[strip [expr {$first + $mirror_pitch}] $mirror 1] - 0.25}]
port_label DA m2 40.0 [expr {$da_y - 0.5}] 41.0 [expr {$da_y + 0.5}]
port_label DB m2 40.0 [expr {$db_y - 0.5}] 41.0 [expr {$db_y + 0.5}]

# MIR from the mirror gate bar
set mir_y [list [expr {$ym + 7.66}] [expr {$ym + 8.2}]]
via via1 4.9 [expr {$ym + 7.66}] 5.5 [expr {$ym + 8.2}]
port_label MIR m2 10.0 [lindex $mir_y 0] 11.0 [lindex $mir_y 1]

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
band m2 [expr {$x1 - 0.5}] [expr {59.2 + $east}] $vdd_y 0.8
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

# INPUT CHOPPER CH_IN
# Two columns left of the pair, mirrored about the pair's centre line: MI1 over
# MI3 on INP, MI4 over MI2 on INN. Each gate faces away from the axis and reaches
# the P1 or P2 vertical on the right. INP leaves on metal2, INN on metal3.
set in_size [dict get $chop CH_IN]
set in_w [dict get $in_size w]
set in_half [expr {([dict get $in_size nf] * ([dict get $in_size l] + 0.29) + 0.29) / 2.0 + 0.185}]
set in_right -9.675
set xb [expr {$in_right - 1.0 - $in_half}]
set xa [expr {$xb - 2 * $in_half - 0.6}]
set in_left [expr {$xa - $in_half - 1.0}]
set in_gap [expr {$in_w / 2.0 + 1.5}]
set lead_a [expr {max([lindex $gp_y 1], $yp + $in_gap + $in_w / 2.0 + 0.6) + 0.8}]
set lead_b [expr {$lead_a + 0.8}]
set in_top [expr {$lead_b + 0.65}]
set p1_x -8.3
set p2_x -7.4
set p1_y [expr {$lead_b + 1.3}]
set p2_y [expr {$lead_b + 2.3}]
set inp_x -17.0
set inp_y [expr {$yp + 0.6}]
set inn_y [expr {$yp - 0.6}]
set in_cells [dict create \
    1 [generate nfet_g5v0d10v5 [concat $in_size {guard 0 botc 0}]] \
    -1 [generate nfet_g5v0d10v5 [concat $in_size {guard 0 topc 0}]]]
foreach {name column side gate} {mi1 a 1 P1 mi4 b 1 P2 mi3 a -1 P2 mi2 b -1 P1} {
    set x [set x$column]
    set y [expr {$yp + $side * $in_gap}]
    place [dict get $in_cells $side] chop_$name $x $y
    foreach k {0 1} { drop [strip $x $in_size $k] $y 0.5 }
    set out [strip $x $in_size 1]
    if {$side > 0} {
        rect m2 [expr {$out - 0.25}] [expr {$y - 0.25}] [expr {$out + 0.25}] [lindex $gp_y 1]
    } else {
        rect m2 [expr {$out - 0.25}] [lindex $gn_y 0] [expr {$out + 0.25}] [expr {$y + 0.25}]
    }
    lassign [gate_bar $x $y $in_size $side] bottom top
    set lead [expr {$yp + $side * ([set lead_$column] - $yp)}]
    rect m1 [expr {$x - 0.115}] [expr {min($lead, $bottom)}] [expr {$x + 0.115}] [expr {max($lead, $top)}]
    via via1 [expr {$x - 0.3}] [expr {$lead - 0.25}] [expr {$x + 0.3}] [expr {$lead + 0.25}]
    set gate_x [set [string tolower $gate]_x]
    rect m2 [expr {$x - 0.3}] [expr {$lead - 0.25}] [expr {$gate_x + 0.3}] [expr {$lead + 0.25}]
    via via2 [expr {$gate_x - 0.3}] [expr {$lead - 0.25}] [expr {$gate_x + 0.3}] [expr {$lead + 0.25}]
    lappend in_leads($gate) $lead
}
foreach gate {P1 P2} {
    set x [set [string tolower $gate]_x]
    set y [set [string tolower $gate]_y]
    rect m3 [expr {$x - 0.3}] [expr {[tcl::mathfunc::min {*}$in_leads($gate)] - 0.25}] [expr {$x + 0.3}] [expr {$y + 0.25}]
    via via2 [expr {$x - 0.3}] [expr {$y - 0.25}] [expr {$x + 0.3}] [expr {$y + 0.25}]
}
foreach x [list $xa $xb] {
    set input [strip $x $in_size 0]
    rect m2 [expr {$input - 0.25}] [expr {$yp - $in_gap - 0.25}] [expr {$input + 0.25}] [expr {$yp + $in_gap + 0.25}]
}
set inn_x [strip $xb $in_size 0]
rect m2 [expr {$inp_x - 1.0}] [expr {$inp_y - 0.25}] [strip $xa $in_size 0] [expr {$inp_y + 0.25}]
via via2 [expr {$inp_x - 0.3}] [expr {$inp_y - 0.25}] [expr {$inp_x + 0.3}] [expr {$inp_y + 0.25}]
via via2 [expr {$inn_x - 0.25}] [expr {$inn_y - 0.25}] [expr {$inn_x + 0.25}] [expr {$inn_y + 0.25}]
rect m3 [expr {$inp_x - 1.0}] [expr {$inn_y - 0.25}] [expr {$inn_x + 0.25}] [expr {$inn_y + 0.25}]
port_label INP m2 [expr {$inp_x - 1.0}] [expr {$inp_y - 0.25}] [expr {$inp_x - 0.5}] [expr {$inp_y + 0.25}] 3
port_label INN m3 [expr {$inp_x - 1.0}] [expr {$inn_y - 0.25}] [expr {$inp_x - 0.5}] [expr {$inn_y + 0.25}] 4

rect m2 [expr {[strip $xa $in_size 1] - 0.25}] [lindex $gp_y 0] [expr {$last + 0.3}] [lindex $gp_y 1]
rect m2 [expr {[strip $xa $in_size 1] - 0.25}] [lindex $gn_y 0] [expr {6 * $pitch + 0.3}] [lindex $gn_y 1]
port_label GP m2 -5.0 [lindex $gp_y 0] -4.5 [lindex $gp_y 1]
port_label GN m2 -5.0 [lindex $gn_y 0] -4.5 [lindex $gn_y 1]
ring p $in_left [expr {2 * $yp - $in_top}] $in_right $in_top

# OUTPUT CHOPPER CH_OUT
# Two rows of eight right of the pair, mirrored about the pair's centre line. The
# upper row holds the P1 switches and the O1 ties with their gates on top, the lower
# row the P2 and O2 devices with their gates underneath. The dummies on N1 and MIR
# were taken out of the circuit, and their places at the row ends are left empty. Each
# device stands over its mirror image, so the two switches of a drain node match,
# and each pair of ties joins on its TD strips straight across the axis.
set out_upper {
    - SPACE {} {}
    MT1A TIE {DP TDP} O1
    MO1 CH_OUT {DP N1} P1
    MT2A TIE {DN TDN} O1
    MO2 CH_OUT {DN MIR} P1
    MT3A TIE {DA TDA} O1
    MO5 CH_OUT {DA MIR} P1
    MT4A TIE {DB TDB} O1
    MO6 CH_OUT {DB N1} P1
    - SPACE {} {}
}
set out_lower {
    - SPACE {} {}
    MT1B TIE {MIR TDP} O2
    MO3 CH_OUT {DP MIR} P2
    MT2B TIE {MIR TDN} O2
    MO4 CH_OUT {DN N1} P2
    MT3B TIE {MIR TDA} O2
    MO7 CH_OUT {DA N1} P2
    MT4B TIE {MIR TDB} O2
    MO8 CH_OUT {DB MIR} P2
    - SPACE {} {}
}
set out_left 53.0
set out_w 0
foreach kind {CH_OUT TIE DUMMY} { set out_w [expr {max($out_w, [dict get $chop $kind w])}] }
set out_base [expr {$yp + 3.7}]
set out_gate [expr {$out_base + $out_w + 1.3}]
set out_top [expr {$out_gate + 1.55}]

# Axis channel from the top, then the gate lines
# Each row reaches N1 and MIR on lines of its own, on its side of the drain
# lines, because a strip on N1 stands over one on MIR and the reverse.
foreach {channel net} {high N1 high MIR mid DP mid DA mid DB mid DN low N1 low MIR} y {2.4 1.6 0.8 0 0 -0.8 -1.6 -2.4} {
    set track(chop,$channel,$net) [expr {$yp + $y}]
}
set track(chop,upper,P1) $out_gate
set track(chop,upper,O1) [expr {$out_gate + 0.8}]
set track(chop,lower,P2) [expr {2 * $yp - $out_gate}]
set track(chop,lower,O2) [expr {2 * $yp - $out_gate - 0.8}]

set out_cells [dict create]
foreach {row side} {upper 1 lower -1} {
    set x [expr {$out_left + 1.0}]
    set index 0
    foreach {name kind strips gate} [set out_$row] {
        set size [dict get $chop [expr {$kind eq "SPACE" ? "DUMMY" : $kind}]]
        if {![dict exists $out_cells $kind$side]} {
            set contacts [expr {$side > 0 ? {botc 0} : {topc 0}}]
            dict set out_cells $kind$side [generate nfet_g5v0d10v5 [concat $size {guard 0} $contacts]]
        }
        set half [expr {([dict get $size nf] * ([dict get $size l] + 0.29) + 0.29) / 2.0 + 0.185}]
        set x [expr {$x + $half}]
        set out_x($index) $x
        if {$kind eq "SPACE"} {
            set x [expr {$x + $half + 0.6}]
            incr index
            continue
        }
        set y [expr {$yp + $side * ($out_base - $yp + [dict get $size w] / 2.0)}]
        place [dict get $out_cells $kind$side] chop_[string tolower $name] $x $y
        foreach k {0 1} net $strips {
            if {[string match TD* $net]} {
                lappend ties($net) [list [strip $x $size $k] $y]
            } elseif {$net in {N1 MIR}} {
                lappend pins(chop,[expr {$side > 0 ? "high" : "low"}],$net) [list [strip $x $size $k] $y]
            } else {
                lappend pins(chop,mid,$net) [list [strip $x $size $k] $y]
            }
        }
        lassign [gate_bar $x $y $size $side] bottom top
        lappend pins(chop,$row,$gate) [list $x [expr {$side > 0 ? $top : $bottom}]]
        set x [expr {$x + $half + 0.6}]
        incr index
    }
}
set out_right [expr {$x + 0.4}]
foreach net [array names ties] {
    lassign $ties($net) upper lower
    rect m1 [expr {[lindex $upper 0] - 0.115}] [lindex $lower 1] [expr {[lindex $upper 0] + 0.115}] [lindex $upper 1]
}
ring p $out_left [expr {2 * $yp - $out_top}] $out_right $out_top
rect m1 $out_right -11.0 [expr {$out_right + 0.5}] [expr {2 * $yp - $out_top}]

# Columns of CH_OUT's nets
# DA and DB share one line, so each column stands inside its own net's span.
# N1 and MIR stand left of a VSS shield column and the phases right of it,
# because a phase column beside N1 or MIR kicks it at every chopper edge.
set out_columns [dict create MIR 52.4 DP 53.3 DN 54.2 N1 55.1 P2 57.8 P1 58.7 O2 59.6 O1 60.5 \
    DA [expr {$out_x(5) + 0.625}] DB [expr {$out_x(7) + 0.625}]]

# DRAINS INTO CH_OUT
band m2 $pair_right [dict get $out_columns DP] $dp_y 0.5
band m2 $pair_right [dict get $out_columns DN] $dn_y 0.5
foreach net {DA DB} {
    set x [dict get $out_columns $net]
    set y [set [string tolower $net]_y]
    band m2 [set [string tolower $net]_x0] [expr {$x + 0.3}] $y 1.0
    via via2 [expr {$x - 0.3}] [expr {$y - 0.5}] [expr {$x + 0.3}] [expr {$y + 0.5}]
}
set x [dict get $out_columns MIR]
rect m2 4.9 [lindex $mir_y 0] [expr {$x + 0.3}] [lindex $mir_y 1]
via via2 [expr {$x - 0.3}] [lindex $mir_y 0] [expr {$x + 0.3}] [lindex $mir_y 1]

# P1 AND P2 TO CH_IN
# The two lines swap heights halfway along the GP line, so that GP sees each
# phase on the near line for half its length. P1 steps up on metal2 and P2
# hops over it on metal3.
set twist_x 18.0
rect m2 [expr {$p1_x - 0.3}] [expr {$p1_y - 0.25}] [expr {$twist_x + 0.3}] [expr {$p1_y + 0.25}]
rect m2 [expr {$twist_x - 0.3}] [expr {$p1_y - 0.25}] [expr {$twist_x + 0.3}] [expr {$p2_y + 0.25}]
rect m2 [expr {$twist_x - 0.3}] [expr {$p2_y - 0.25}] [expr {[dict get $out_columns P1] + 0.3}] [expr {$p2_y + 0.25}]
rect m2 [expr {$p2_x - 0.3}] [expr {$p2_y - 0.25}] [expr {$twist_x - 1.0}] [expr {$p2_y + 0.25}]
via via2 [expr {$twist_x - 1.6}] [expr {$p2_y - 0.25}] [expr {$twist_x - 1.0}] [expr {$p2_y + 0.25}]
rect m3 [expr {$twist_x - 1.6}] [expr {$p1_y - 0.25}] [expr {$twist_x - 1.0}] [expr {$p2_y + 0.25}]
rect m3 [expr {$twist_x - 1.6}] [expr {$p1_y - 0.25}] [expr {$twist_x + 1.6}] [expr {$p1_y + 0.25}]
via via2 [expr {$twist_x + 1.0}] [expr {$p1_y - 0.25}] [expr {$twist_x + 1.6}] [expr {$p1_y + 0.25}]
rect m2 [expr {$twist_x + 1.0}] [expr {$p1_y - 0.25}] [expr {[dict get $out_columns P2] + 0.3}] [expr {$p1_y + 0.25}]
foreach gate {P1 P2} y [list $p2_y $p1_y] {
    set x [dict get $out_columns $gate]
    via via2 [expr {$x - 0.3}] [expr {$y - 0.25}] [expr {$x + 0.3}] [expr {$y + 0.25}]
}

# SECOND STAGE DRIVER M6
set x6 [expr {74.0 + $east}]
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
band m2 [expr {[strip $x6 $driver 1] - 0.25}] [expr {91.0 + $east}] [expr {$y6 + 5.0}] 3.0

# N1 FROM CH_OUT TO M6 AND RZ
set n1_x [dict get $out_columns N1]
rect m2 [expr {$n1_x - 0.3}] [lindex $n1_line 0] [expr {[strip $x6 $driver 20] - 0.2}] [lindex $n1_line 1]
via via2 [expr {$n1_x - 0.3}] [lindex $n1_line 0] [expr {$n1_x + 0.3}] [lindex $n1_line 1]
port_label N1 m2 [expr {$n1_x + 2.0}] [lindex $n1_line 0] [expr {$n1_x + 3.0}] [lindex $n1_line 1]

# NULLING RESISTOR
set xr [expr {54.5 + $east}]
set yr 17.5
set rz_end [expr {$rz_l / 2.0 + 1.0}]
place $rz_cell rz $xr $yr
via via1 [expr {$xr - 0.3}] [expr {$yr - $rz_end - 0.5}] [expr {$xr + 0.3}] [expr {$yr - $rz_end + 0.5}]
rect m2 [expr {$xr - 0.3}] [lindex $n1_line 0] [expr {$xr + 0.3}] [expr {$yr - $rz_end + 0.5}]
set rz_box [list [expr {$xr - 1.5}] [expr {$yr - $rz_l / 2.0 - 3.2}] [expr {$xr + 1.5}] [expr {$yr + $rz_l / 2.0 + 3.2}]]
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
rect m2 [expr {[strip $xs $plate_switch 0] - 0.25}] 34.5 [expr {$xs + 1.3}] 35.5
via via2 [expr {$xs + 0.7}] 34.5 [expr {$xs + 1.3}] 35.5
lassign [gate_bar $xs $ys $plate_switch 1] bottom top
via via1 [expr {$xs - 0.6}] $bottom $xs $top
rect m2 [expr {$xs - 0.6}] $bottom $xs 38.3
via via2 [expr {$xs - 0.6}] 37.7 $xs 38.3
set switch_box [list [expr {$xs - 1.82}] 25.7 [expr {$xs + 1.82}] 38.3]
ring p {*}$switch_box

# VSS
rect m1 -1.39 -11.0 [expr {$x6 + 14.545}] -10.2
rect m1 -1.39 -10.2 44.79 -9.3
rect m1 [expr {$xr - 2.0}] -11.0 [expr {$xr - 1.5}] [lindex $rz_box 1]
rect m1 [expr {$xr - 2.0}] [lindex $rz_box 3] [expr {$xr - 1.5}] [lindex $switch_box 1]
rect m1 [expr {$in_left - 0.5}] -11.0 -1.39 -10.2
rect m1 [expr {$in_left - 0.5}] -10.2 $in_left [expr {2 * $yp - $in_top}]
port_label VSS m1 -1.39 -11.0 0.61 -10.5 2

# SECOND STAGE LOAD M7
# Three rows of twelve fingers; G7 climbs to metal3 at the left end of each gate bar.
set g7_x [expr {60.8 + $east}]
set load_rows {19.0 26.5 34.0}
foreach y $load_rows {
    place $load_cell m7_[lsearch $load_rows $y] $x6 $y
    for {set k 0} {$k <= 12} {incr k} {
        drop [strip $x6 $load $k] [expr {$k % 2 ? $y + 1.3 : $y - 1.3}] 0.8
    }
    lassign [gate_bar $x6 $y $load 1] bottom top
    via via1 [expr {$g7_x - 0.3}] $bottom [expr {$g7_x + 0.3}] $top
    rect m2 [expr {$g7_x - 0.3}] $bottom [expr {$g7_x + 0.3}] [expr {$top + 0.7}]
    via via2 [expr {$g7_x - 0.3}] [expr {$top + 0.2}] [expr {$g7_x + 0.3}] [expr {$top + 0.7}]
    band m2 [expr {$x6 - 15.385}] [expr {$x6 + 15.385}] [expr {$y - 1.3}] 0.8
    via via1 [expr {$x6 - 15.385}] [expr {$y - 1.7}] [expr {$x6 - 14.885}] [expr {$y - 0.9}]
    via via1 [expr {$x6 + 14.885}] [expr {$y - 1.7}] [expr {$x6 + 15.385}] [expr {$y - 0.9}]
    band m2 [expr {[strip $x6 $load 1] - 0.25}] [expr {91.0 + $east}] [expr {$y + 1.3}] 0.8
    via via2 [expr {90.2 + $east}] [expr {$y + 0.9}] [expr {90.9 + $east}] [expr {$y + 1.7}]
}
port_label ICORE m2 40.0 [lindex $vbp_y 0] 41.0 [lindex $vbp_y 1] 6
port_label G7 m3 [expr {$g7_x - 0.3}] 46.0 [expr {$g7_x + 0.3}] 47.0
set load_box [list [expr {$x6 - 14.885}] [expr {[lindex $load_rows 0] - 3.6}] [expr {$x6 + 14.885}] [expr {[lindex $load_rows end] + 3.6}]]
ring n {*}$load_box
lassign $load_box x1 y1 x2 y2
rect nwell [expr {$x1 - 0.9}] [expr {$y1 - 0.9}] [expr {$x2 + 0.9}] [expr {$y2 + 0.9}]
rect m2 [expr {$x1 - 0.5}] $vdd_y [expr {$x1 + 0.1}] [expr {$vdd_y + 0.4}]
rect m2 [expr {$x1 - 0.5}] [expr {$y2}] [expr {$x1 + 0.1}] [expr {$vdd_y + 0.4}]
via via1 [expr {$x1 - 0.5}] [expr {$y2}] $x1 [expr {$y2 + 0.5}]

# OUT
via via2 [expr {90.2 + $east}] [expr {$y6 + 3.5}] [expr {90.9 + $east}] [expr {$y6 + 6.5}]
rect m3 [expr {90.0 + $east}] [expr {$y6 + 3.5}] [expr {92.2 + $east}] [expr {[lindex $load_rows end] + 1.7}]
port_label OUT m3 [expr {90.0 + $east}] 20.0 [expr {91.0 + $east}] 21.0 5

# COMPENSATION CAPACITOR
# Nine units; the bottom plates are joined by one m3 sheet, the top plates by an
# m4 bar above the array that clears the bottom-plate stubs by 0.3 um.
set xc [expr {92.0 + $east + 35.49}]
set yc [expr {-11.0 + 33.3}]
place $cc_cell cc $xc $yc
rect m3 [expr {92.0 + $east}] [expr {$yc - 33.3}] [expr {$xc + 35.49}] [expr {$yc + 33.3}]
set bar_bottom [expr {$yc + 33.9 + 0.3}]
foreach offset {-25.05 -0.99 23.07} {
    rect m4 [expr {$xc + $offset}] [expr {$yc + 33.5}] [expr {$xc + $offset + 0.52}] [expr {$bar_bottom + 0.4}]
}
rect m4 [expr {$xs + 0.5}] $bar_bottom [expr {$xc + 23.59}] [expr {$bar_bottom + 0.8}]
via via3 [expr {$xs + 0.7}] $bar_bottom [expr {$xs + 1.3}] [expr {$bar_bottom + 0.8}]

# WAKE BAND AND RIPPLE-REDUCTION LOOP
# The loop is the lowest row of the band, with its MIM units at its right end.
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
# The loop's VR and SB are RVR and RSB here, apart from the wake nets of those names.
set loop_wiring {
    MSE {{VDD SE} RUNB}
    MST {{SE ST} VBP}
    MS1 {{ST SA} GS1}
    MS2 {{ST RSB} GS2}
    MR1 {{MIR GS1} MIR}
    MR2 {{MIR GS2} MIR}
    MAT {{SE AT} VBP}
    MA1 {{AT VI} X}
    MA2 {{AT AL} RVR}
    MCT {{SE CT} VBP}
    MC1 {{CT CA} VI}
    MC2 {{CT CB} RVR}
    MZ1 {{GS1 MIR} MID}
    MZ2 {{GS2 MIR} MID}
    MD1 {{SA RVR} P1}
    MD2 {{RSB X} P1}
    MD3 {{SA X} P2}
    MD4 {{RSB RVR} P2}
    MMA {{XA VSS} RVR}
    MMB {{XB VSS} RVR}
    MW1 {{XA RVR} P1}
    MW2 {{XB X} P1}
    MW3 {{XA X} P2}
    MW4 {{XB RVR} P2}
    ML1 {{VI VSS} AL}
    ML2 {{AL VSS} AL}
    MHD {{VI X} MID}
    MOA {{CA DN} RUN}
    MOB {{CB DP} RUN}
}
set wiring [dict merge $wiring $loop_wiring]
set sizes [dict merge $wake $loop]
set rows {
    loop {
        n {MW1 MW3 MMA MMB MW2 MW4 MD1 MD3 MD2 MD4 MHD ML1 ML2 MZ1 MZ2 MOA MOB}
        p {MC1 MC2 MCT MAT TAP MA1 MA2 MST MSE TAP MS1 MS2 MR1 MR2}
    }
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
set lines(loop,sd) {{VSS MIR} {XA XB SA} {RVR VI ST} X RSB AL GS1 GS2 {CA SE} {DN AT} CB DP VDD CT}
# RVR runs between the P1 and P2 lines so that it sees both alike, and MIR
# is kept off the RUNB line.
set lines(loop,gate) {{P1 X} {RVR GS2} {P2 GS1} RUNB {AL RUN VBP} {MID VI MIR}}
set lines(tall,sd) {{HT HB HEADB NB N1 OT FS RS SB OUT} {HEAD NA OS FT SH} {HD OD} {VBP7 FD} N1F {VSS VDD} VR CP}
set lines(tall,gate) {{INP HB NB W FD OD G7} {HD CP} {PD N1} VR WB VBP HEADB}
set lines(short,sd) {{HT U2 U1 B1 NB K3 K2 K1} {HEAD VBP7 G1} {HB TAIL} HEADB G7 VDD}
set lines(short,gate) {{HEAD VBP7 PD W} {HD VSS} HEADB VBP WB PDB}
set columns [dict merge {
    HT -8.2 HEAD 4.4 HD 6.2 VBP7 9.3 HB 12.5 HEADB 19.7 TAIL 21.7 PD 23.0 VSS 24.9 NB 26.1
    PDB 33.5 W 36.4 VR 37.9 VBP 40.5 FD 50.3 OD 56.9
    RUN 27.4 RUNB 29.2 MID 31.0 RVR 5.0 AL 14.0 VI 43.0
} $out_columns]
dict set columns INP $inp_x
dict set columns WB [expr {54.2 + $east}]
dict set columns CP [expr {55.5 + $east}]
dict set columns G7 $g7_x
dict set columns OUT [expr {144.4 + $east}]
set entries [dict create INP $inp_y TAIL 42.5 PDB 46.0 VBP 43.6 WB 37.7 CP 34.5 G7 22.1 OUT 55.0 \
    N1 [expr {[tcl::mathfunc::max {*}$n1_line] - 0.22}] MIR [expr {$ym + 7.93}] DA $da_y DB $db_y]
# P1 and O1 run down past the axis channel like P2 and O2 rise past it, so
# that every track crossing the channel passes both phases of a pair.
dict set entries P1 $track(chop,lower,P2)
dict set entries O1 $track(chop,lower,O2)
set ports [dict create PD 7 HEAD 9 W 10 WB 11 P1 12 P2 13 O1 14 O2 15 RUN 16 RUNB 17 MID 18]

# PLACEMENT
# Devices stand on the row's base line 0.6 um apart, 1 um inside their group's
# tap ring. A group's own rail takes its via1 on the ring's left bar.
set rail [dict create ht HT n VSS p VDD]
set cells [dict create]
set row_bottom 58.0
set row_left -8.5
foreach {row groups} $rows {
    set sd_count [llength $lines($row,sd)]
    set gate_count [llength $lines($row,gate)]
    set inner_bottom [expr {$row_bottom + 0.5}]
    set base [expr {$inner_bottom + 2.05 + 0.8 * ($sd_count - 1)}]
    set height 0
    foreach {kind names} $groups {
        foreach name [lsearch -all -inline -not $names TAP] { set height [expr {max($height, [dict get $sizes $name w])}] }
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
            set size [dict get $sizes $name]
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

# LOOP CAPACITORS
# CS1, CS2 and the two units of CI stand in a row right of the loop's PMOS.
# Each bottom plate meets its net's column at the plate's left edge; each top
# plate rises on metal4 and runs left above the units to its net's column.
set cap_count 0
lassign $group_box(loop,p) x1 y1 x2 y2
set cap_y [expr {($y1 + $y2) / 2.0}]
set cap_x [expr {$x2 + 3.5}]
set route_y [expr {$cap_y + 1.0}]
foreach {name top bottom} {CS1 N1 GS1 CS2 MIR GS2 CI VI X CI VI X} {
    set side [dict get $loop_caps $name]
    set plate [expr {$side / 2.0 + 0.93}]
    set x [expr {$cap_x + $plate}]
    if {![dict exists $cells cap$side]} {
        dict set cells cap$side [generate cap_mim_m3_1 [list w $side l $side nx 1 ny 1]]
    }
    place [dict get $cells cap$side] [string tolower $name]_[incr cap_count] $x $cap_y
    if {![dict exists $columns $bottom]} {
        dict set columns $bottom [expr {$x - $plate + 0.3}]
        dict lappend entries $bottom $cap_y
    } else {
        rect m3 [expr {$x - $plate - 2.1}] [expr {$cap_y - 1.0}] [expr {$x - $plate + 0.1}] [expr {$cap_y + 1.0}]
    }
    set column [dict get $columns $top]
    if {![info exists top_route($top)]} {
        set top_route($top) [expr {$cap_y + $side / 2.0 + 1.0 + 0.9 * [array size top_route]}]
        via via3 [expr {$column - 0.3}] [expr {$top_route($top) - 0.3}] [expr {$column + 0.3}] [expr {$top_route($top) + 0.3}]
        dict lappend entries $top $top_route($top)
    }
    rect m4 [expr {$column - 0.3}] [expr {$top_route($top) - 0.3}] $x [expr {$top_route($top) + 0.3}]
    rect m4 [expr {$x - 0.6}] $cap_y $x [expr {$top_route($top) + 0.3}]
    set cap_x [expr {$x + $plate + 2.0}]
}
port_label VI m3 [expr {[dict get $columns VI] - 0.3}] [expr {$top_route(VI) - 0.3}] [expr {[dict get $columns VI] + 0.3}] [expr {$top_route(VI) + 0.3}]
port_label X m3 [expr {[dict get $columns X] - 0.3}] [expr {$cap_y - 0.3}] [expr {[dict get $columns X] + 0.3}] [expr {$cap_y + 0.3}]

# TRACKS AND PINS
# The follower output (N1F) reaches the N1 column on its own track.
foreach key [array names pins] {
    if {![info exists track($key)]} { error "no track for $key" }
}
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
    if {$net eq "N1F"} { lappend xs $n1_x }
    set span [list [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]]
    foreach other [array names spans $row,$channel,$y,*] {
        lassign $spans($other) a b
        if {[lindex $span 0] < $b + 0.4 && $a < [lindex $span 1] + 0.4} { error "$key meets $other" }
    }
    set spans($row,$channel,$y,$net) $span
    band m2 {*}$span $y 0.5
}
via via2 [expr {$n1_x - 0.3}] [expr {$track(tall,sd,N1F) - 0.25}] [expr {$n1_x + 0.3}] [expr {$track(tall,sd,N1F) + 0.25}]

# COLUMNS
foreach {net x} $columns {
    set ys {}
    foreach key [array names track *,$net] {
        lappend ys $track($key)
        via via2 [expr {$x - 0.3}] [expr {$track($key) - 0.25}] [expr {$x + 0.3}] [expr {$track($key) + 0.25}]
    }
    if {[dict exists $entries $net]} { lappend ys {*}[dict get $entries $net] }
    if {[dict exists $ports $net]} { lappend ys $top_y }
    set reach($net) [list $x [expr {[tcl::mathfunc::min {*}$ys] - 0.25}] [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]]
    rect m3 [expr {$x - 0.3}] [lindex $reach($net) 1] [expr {$x + 0.3}] [lindex $reach($net) 2]
}
# VSS shield between N1 and the phase columns, from the VSS rail up past N1
set shield_x 56.0
climb $shield_x -11.0 2
set reach(SHIELD) [list $shield_x -10.3 [lindex $reach(N1) 2]]
rect m3 [expr {$shield_x - 0.3}] -10.3 [expr {$shield_x + 0.3}] [lindex $reach(N1) 2]

# The script stops if two nets' columns come closer than 0.9 um.
foreach net [array names reach] {
    lassign $reach($net) x bottom top
    foreach other [array names reach] {
        lassign $reach($other) x2 bottom2 top2
        if {$net ne $other && abs($x - $x2) < 0.89 && $bottom < $top2 && $bottom2 < $top} {
            error "columns $net and $other meet"
        }
    }
}
dict for {net index} $ports {
    set x [dict get $columns $net]
    port_label $net m3 [expr {$x - 0.3}] [expr {$top_y - 0.25}] [expr {$x + 0.3}] [expr {$top_y + 0.25}] $index
}

# SUPPLY STRAPS
# VDD rises on metal1 from the M7 ring to the loop's PMOS ring and on to the
# wake rows; VSS rises from CH_IN's ring to the loop's NMOS ring and on.
set strap_x [expr {$x6 - 13.0}]
if {$strap_x > [lindex $group_box(loop,p) 2] - 1.0} { error "VDD strap misses the loop's PMOS ring" }
rect m1 $strap_x [lindex $load_box 3] [expr {$strap_x + 0.5}] [lindex $group_box(loop,p) 1]
set strap_x [expr {max([lindex $group_box(loop,p) 0], [lindex $group_box(tall,p) 0]) + 1.0}]
rect m1 $strap_x [lindex $group_box(loop,p) 3] [expr {$strap_x + 0.5}] [lindex $group_box(tall,p) 1]
set strap_x [expr {max([lindex $group_box(loop,n) 0], [lindex $group_box(tall,n) 0]) + 1.0}]
rect m1 $strap_x [lindex $group_box(loop,n) 3] [expr {$strap_x + 0.5}] [lindex $group_box(tall,n) 1]
rect m1 [expr {$in_right + 0.275}] $in_top [expr {$in_right + 0.775}] [lindex $group_box(loop,n) 1]
lassign $group_box(tall,p) x1 y1 x2 y2
rect m1 100.0 $y2 100.5 [lindex $group_box(short,p) 1]
port_label TAIL m3 21.4 35.0 22.0 36.0
port_label CP m3 [expr {$xr + 0.7}] 45.0 [expr {$xr + 1.3}] 46.0
set hd_x [dict get $columns HD]
port_label HD m3 [expr {$hd_x - 0.3}] [expr {$track(tall,sd,HD) - 0.25}] [expr {$hd_x + 0.3}] [expr {$track(tall,sd,HD) + 0.25}]

select top cell
gds write mf_core.gds
quit -noprompt
