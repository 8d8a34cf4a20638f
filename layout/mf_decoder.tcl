units microns
cellname rename (UNNAMED) mf_decoder

# ROW GEOMETRY
# Every gate is a cell of one row: VSS tap and rail at the bottom, NMOS with their
# diffusion from y_n, a middle band for gate lines and pins, PMOS in an n-well with
# their diffusion from y_p, and the VDD tap and rail on top.
set y_n 1.6
set y_p 9.0
set well_bottom 8.0
set vdd_rail 15.0
set cell_top 16.5
set pin_in 7.0                          ;# input pads, m2
set pin_out 7.6                         ;# output lines, m2
set track_y0 18.5
set track_pitch 1.0

# DRAWING PROCEDURES

source [file join [file dirname [info script]] draw.tcl]

# The row cells take their own strip and port_label, defined below in place of the
# shared ones.

proc pad {cut x y half} {
    via $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Horizontal tap bar with its contacts. The rails of the top cell join the bars.
proc tap_bar {kind x1 x2 y1 y2} {
    lassign [dict get {n {mvnsubdiff mvnsubdiffcont} p {mvpsubdiff mvpsubdiffcont}} $kind] diff cont
    rect $diff $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    rect $cont [expr {$x1 + 0.2}] [expr {$y1 + 0.165}] [expr {$x2 - 0.2}] [expr {$y2 - 0.165}]
    rect li [expr {$x1 + 0.12}] [expr {$y1 + 0.105}] [expr {$x2 - 0.12}] [expr {$y2 - 0.105}]
    rect mcon [expr {$x1 + 0.3}] [expr {$y1 + 0.165}] [expr {$x2 - 0.3}] [expr {$y2 - 0.165}]
}

# Source and drain strips of a one-finger device centred on x (side -1 left, 1 right).
proc strip {x l side} {
    return [expr {$x + $side * ($l / 2.0 + 0.145)}]
}

# The rails, taps and n-well of one cell of the row.
proc frame {width} {
    global well_bottom vdd_rail cell_top
    tap_bar p 0.4 [expr {$width - 0.4}] 0 0.5
    tap_bar n 0.4 [expr {$width - 0.4}] $vdd_rail [expr {$vdd_rail + 0.5}]
    rect nwell 0 $well_bottom $width $cell_top
}

# One NMOS or PMOS of the row, gate contact towards the middle band. Returns the
# centre y of its diffusion. With a gate contact on one side only, the generator
# shifts the diffusion off the cell's origin (up 0.18 um in a PMOS, down 0.155 um
# in an NMOS).
proc device {kind name x w l} {
    global y_n y_p
    if {$kind eq "n"} {
        set def [generate nfet_g5v0d10v5 [list w $w l $l nf 1 guard 0 topc 1 botc 0]]
        set y [expr {$y_n + $w / 2.0}]
        place $def $name $x [expr {$y + 0.155}]
    } else {
        set def [generate pfet_g5v0d10v5 [list w $w l $l nf 1 guard 0 topc 0 botc 1]]
        set y [expr {$y_p + $w / 2.0}]
        place $def $name $x [expr {$y - 0.18}]
    }
    return $y
}

# A strip carried to its rail on m1.
proc to_rail {kind x w} {
    global y_n y_p vdd_rail
    if {$kind eq "n"} {
        rect m1 [expr {$x - 0.115}] 0.5 [expr {$x + 0.115}] [expr {$y_n + $w / 2.0}]
    } else {
        rect m1 [expr {$x - 0.115}] [expr {$y_p + $w / 2.0}] [expr {$x + 0.115}] $vdd_rail
    }
}

# Two facing strips of neighbouring devices joined by an m1 bar across the gap.
proc join_strips {x1 x2 y} {
    rect m1 [expr {$x1 - 0.115}] [expr {$y - 0.2}] [expr {$x2 + 0.115}] [expr {$y + 0.2}]
}

# Gate line from the NMOS gate contact up to the PMOS gate contact.
proc gate_line {x wn} {
    global y_n y_p
    rect m1 [expr {$x - 0.23}] [expr {$y_n + $wn + 0.16}] [expr {$x + 0.23}] [expr {$y_p - 0.205}]
}

# Input pad: an m1 stub from a gate line to an m2 pad at x_pad.
proc input_pad {x_gate x_pad} {
    global pin_in
    rect m1 [expr {min($x_gate, $x_pad) - 0.25}] [expr {$pin_in - 0.25}] [expr {max($x_gate, $x_pad) + 0.25}] [expr {$pin_in + 0.25}]
    pad via1 $x_pad $pin_in 0.25
}

# m2 line between two points, first along y then along x.
proc wire2 {x1 y1 x2 y2} {
    rect m2 [expr {$x1 - 0.15}] [expr {min($y1, $y2) - 0.15}] [expr {$x1 + 0.15}] [expr {max($y1, $y2) + 0.15}]
    rect m2 [expr {min($x1, $x2) - 0.15}] [expr {$y2 - 0.15}] [expr {max($x1, $x2) + 0.15}] [expr {$y2 + 0.15}]
}

# GATES
# Each gate is drawn once as a cell; pins are m2 points that the top cell lifts to m3.
set pins [dict create]

proc inverter {cell wp lp wn ln width} {
    global pin_out pins
    load $cell
    frame $width
    set x 2.0
    set yp [device p mp $x $wp $lp]
    set yn [device n mn $x $wn $ln]
    to_rail n [strip $x $ln -1] $wn
    to_rail p [strip $x $lp -1] $wp
    gate_line $x $wn
    input_pad $x [expr {$x - 1.3}]

    set xn [strip $x $ln 1]
    set xp [strip $x $lp 1]
    set xy [expr {$x + max($lp, $ln) / 2.0 + 0.8}]
    pad via1 $xn $yn 0.25
    pad via1 $xp $yp 0.25
    wire2 $xn $yn $xy $pin_out
    wire2 $xp $yp $xp $pin_out
    rect m2 [expr {$xy - 0.3}] [expr {$pin_out - 0.3}] [expr {$xy + 0.3}] [expr {$pin_out + 0.3}]
    dict set pins $cell [list A [expr {$x - 1.3}] Y $xy]
}

# NMOS in series from Y (first input) to VSS (last input), PMOS in parallel.
proc nand {cell inputs wp wn width} {
    global pin_in pin_out pins
    load $cell
    frame $width
    set count [llength $inputs]
    set xs {}
    for {set k 0} {$k < $count} {incr k} { lappend xs [expr {2.0 + 2.4 * $k}] }
    foreach x $xs k [lsort -integer [lrange {0 1 2} 0 [expr {$count - 1}]]] {
        set yp [device p mp[expr {$k + 1}] $x $wp 0.5]
        set yn [device n mn[expr {$k + 1}] $x $wn 0.5]
        gate_line $x $wn
    }

    # PMOS: VDD Y | Y VDD | VDD Y
    set xa [lindex $xs 0]
    set xb [lindex $xs 1]
    set mid [expr {($xa + $xb) / 2.0}]
    to_rail p [strip $xa 0.5 -1] $wp
    to_rail p [strip $xb 0.5 1] $wp
    join_strips [strip $xa 0.5 1] [strip $xb 0.5 -1] $yp
    pad via1 $mid $yp 0.25
    if {$count == 3} {
        set xc [lindex $xs 2]
        to_rail p [strip $xc 0.5 -1] $wp
        pad via1 [strip $xc 0.5 1] $yp 0.25
        rect m2 [expr {$mid - 0.15}] [expr {$yp - 0.15}] [expr {[strip $xc 0.5 1] + 0.15}] [expr {$yp + 0.15}]
    }

    # NMOS chain: Y on the first left strip, VSS on the last right strip
    for {set k 0} {$k < $count - 1} {incr k} {
        join_strips [strip [lindex $xs $k] 0.5 1] [strip [lindex $xs [expr {$k + 1}]] 0.5 -1] $yn
    }
    to_rail n [strip [lindex $xs end] 0.5 1] $wn
    set xy [strip $xa 0.5 -1]
    pad via1 $xy $yn 0.25
    wire2 $xy $yn $mid $pin_out
    wire2 $mid $yp $mid $pin_out
    rect m2 [expr {$mid - 0.3}] [expr {$pin_out - 0.3}] [expr {$mid + 0.3}] [expr {$pin_out + 0.3}]

    # Inputs: the first pad left of its gate, the others right of theirs
    input_pad $xa [expr {$xa - 1.3}]
    set cell_pins [list A [expr {$xa - 1.3}] Y $mid]
    input_pad $xb [expr {$xb + 1.2}]
    lappend cell_pins B [expr {$xb + 1.2}]
    if {$count == 3} {
        input_pad $xc [expr {$xc + 1.3}]
        lappend cell_pins C [expr {$xc + 1.3}]
    }
    dict set pins $cell $cell_pins
}

inverter mf_inv_min 2 0.5 1 0.5 4.0
inverter mf_inv_drive 4 0.5 2 0.5 4.0
inverter mf_inv_late 1 2 4 0.5 5.0
nand mf_nand2 {A B} 2 2 6.8
nand mf_nand3 {A B C} 2 3 9.0

# QUALIFYING TIMER
# MCT, MPC2, MPC1 and MPK in the PMOS row, MNR below MPC1, then the two inverters.
# X runs on m2 under the row from MCT's gate to the first inverter's input.
load mf_qualify
set timer_width 67.5
frame $timer_width
set x_ct 11.0
set x_c2 32.5
set x_c1 54.0
set x_k 66.0
set x_r 62.0
set x_line 6.0
set yp_ct [device p mct $x_ct 5 20]
set yp_c2 [device p mpc2 $x_c2 0.5 20]
set yp_c1 [device p mpc1 $x_c1 0.5 20]
set yp_k [device p mpk $x_k 0.5 1]
set yn_r [device n mnr $x_r 2 0.5]

to_rail p [strip $x_ct 20 -1] 5
to_rail p [strip $x_ct 20 1] 5
to_rail p [strip $x_c2 20 -1] 0.5
join_strips [strip $x_c2 20 1] [strip $x_c1 20 -1] $yp_c2
join_strips [strip $x_c1 20 1] [strip $x_k 1 -1] $yp_c1
to_rail p [strip $x_k 1 1] 0.5
to_rail n [strip $x_r 0.5 -1] 2

# A: both charging gates and the reset gate
set gate_bottom [expr {$y_p - 0.435}]
set gate_top [expr {$y_p - 0.205}]
rect m1 [expr {$x_c2 + 9.98}] $gate_bottom [expr {$x_c1 - 9.98}] $gate_top
rect m1 [expr {$x_r - 0.23}] [expr {$y_n + 2 + 0.16}] [expr {$x_r + 0.23}] $gate_top
input_pad $x_r [expr {$x_r - 1.3}]

# X: capacitor gate, reset drain, charging drain and the first inverter
set x_join [expr {([strip $x_c1 20 1] + [strip $x_k 1 -1]) / 2.0}]
rect m1 [expr {$x_ct - 0.23}] [expr {$x_line - 0.25}] [expr {$x_ct + 0.23}] $gate_top
pad via1 $x_ct $x_line 0.25
pad via1 [strip $x_r 0.5 1] $yn_r 0.25
wire2 [strip $x_r 0.5 1] $yn_r [strip $x_r 0.5 1] $x_line
pad via1 $x_join $yp_c1 0.2
wire2 $x_join $yp_c1 $x_join $x_line
set first_in [expr {$timer_width + 2.0 - 1.3}]
rect m2 [expr {$x_ct - 0.15}] [expr {$x_line - 0.15}] [expr {$first_in + 0.15}] [expr {$x_line + 0.15}]
rect m2 [expr {$first_in - 0.15}] [expr {$x_line - 0.15}] [expr {$first_in + 0.15}] $pin_in

# XB: first inverter's output to MPK's gate and the second inverter's input
set second_in [expr {$timer_width + 4.0 + 2.0 - 1.3}]
rect m1 [expr {$x_k - 0.23}] [expr {$pin_out - 0.25}] [expr {$x_k + 0.23}] $gate_top
pad via1 $x_k $pin_out 0.25
rect m2 [expr {$x_k - 0.15}] [expr {$pin_out - 0.15}] [expr {$second_in + 0.15}] [expr {$pin_out + 0.15}]
rect m2 [expr {$second_in - 0.15}] $pin_in [expr {$second_in + 0.15}] [expr {$pin_out + 0.15}]

place mf_inv_min first $timer_width 0
place mf_inv_min second [expr {$timer_width + 4.0}] 0
set inverter_y [lindex [dict get $pins mf_inv_min] 3]
dict set pins mf_qualify [list A [expr {$x_r - 1.3}] Y [expr {$timer_width + 4.0 + $inverter_y}]]

# HOLDING TIMER
# The PMOS row is the qualifying timer's, with MPG and MPK in place of MPK. The NMOS row
# mirrors it with MNC3, MNC2, MNC1, MNG and MNK, and MCN (4/10) lies at its right end
# under no PMOS. X is joined on m2 between the two rows at the MPC1 and MNC1 drains.
load mf_hold
set hold_width 81.5
frame $hold_width
set x_g 66.0
set x_k 68.6
set x_cn 75.6
set x_a 62.0
set yp_ct [device p mct $x_ct 5 20]
set yp_c2 [device p mpc2 $x_c2 0.5 20]
set yp_c1 [device p mpc1 $x_c1 0.5 20]
set yp_g [device p mpg $x_g 0.5 1]
set yp_k [device p mpk $x_k 0.5 1]
set yn_c3 [device n mnc3 $x_ct 0.5 20]
set yn_c2 [device n mnc2 $x_c2 0.5 20]
set yn_c1 [device n mnc1 $x_c1 0.5 20]
set yn_g [device n mng $x_g 0.5 1]
set yn_k [device n mnk $x_k 0.5 1]
set yn_cn [device n mcn $x_cn 4 10]

# Chains and rails
to_rail p [strip $x_ct 20 -1] 5
to_rail p [strip $x_ct 20 1] 5
to_rail p [strip $x_c2 20 -1] 0.5
join_strips [strip $x_c2 20 1] [strip $x_c1 20 -1] $yp_c2
join_strips [strip $x_c1 20 1] [strip $x_g 1 -1] $yp_c1
join_strips [strip $x_g 1 1] [strip $x_k 1 -1] $yp_g
to_rail p [strip $x_k 1 1] 0.5
to_rail n [strip $x_ct 20 -1] 0.5
join_strips [strip $x_ct 20 1] [strip $x_c2 20 -1] $yn_c3
join_strips [strip $x_c2 20 1] [strip $x_c1 20 -1] $yn_c2
join_strips [strip $x_c1 20 1] [strip $x_g 1 -1] $yn_c1
join_strips [strip $x_g 1 1] [strip $x_k 1 -1] $yn_g
to_rail n [strip $x_k 1 1] 0.5
to_rail n [strip $x_cn 10 -1] 4
to_rail n [strip $x_cn 10 1] 4

# A: one bar along each row's gate contacts, from the chains to MPG and MNG, and a
# line between the bars
set n_gate_bottom [expr {$y_n + 0.5 + 0.16}]
set n_gate_top [expr {$y_n + 0.5 + 0.39}]
set x_g_end [expr {$x_g + 0.76}]
rect m1 [expr {$x_c2 - 9.98}] $gate_bottom $x_g_end $gate_top
rect m1 [expr {$x_ct - 9.98}] $n_gate_bottom $x_g_end $n_gate_top
rect m1 [expr {$x_a - 0.23}] $n_gate_bottom [expr {$x_a + 0.23}] $gate_top
input_pad $x_a [expr {$x_a - 1.3}]

# X: capacitor gates, both chains' drains and the first inverter
set x_join [expr {([strip $x_c1 20 1] + [strip $x_g 1 -1]) / 2.0}]
rect m1 [expr {$x_ct - 0.23}] [expr {$x_line - 0.25}] [expr {$x_ct + 0.23}] $gate_top
pad via1 $x_ct $x_line 0.25
pad via1 $x_cn $x_line 0.25
pad via1 $x_join $yp_c1 0.2
pad via1 $x_join $yn_c1 0.2
rect m2 [expr {$x_join - 0.15}] $yn_c1 [expr {$x_join + 0.15}] $yp_c1
set first_in [expr {$hold_width + 2.0 - 1.3}]
rect m2 [expr {$x_ct - 0.15}] [expr {$x_line - 0.15}] [expr {$first_in + 0.15}] [expr {$x_line + 0.15}]
rect m2 [expr {$first_in - 0.15}] [expr {$x_line - 0.15}] [expr {$first_in + 0.15}] $pin_in

# XB: first inverter's output to both keeper gates and the second inverter's input
set second_in [expr {$hold_width + 4.0 + 2.0 - 1.3}]
rect m1 [expr {$x_k - 0.23}] $n_gate_bottom [expr {$x_k + 0.23}] $gate_top
pad via1 $x_k $pin_out 0.25
rect m2 [expr {$x_k - 0.15}] [expr {$pin_out - 0.15}] [expr {$second_in + 0.15}] [expr {$pin_out + 0.15}]
rect m2 [expr {$second_in - 0.15}] $pin_in [expr {$second_in + 0.15}] [expr {$pin_out + 0.15}]

place mf_inv_min first $hold_width 0
place mf_inv_min second [expr {$hold_width + 4.0}] 0
dict set pins mf_hold [list A [expr {$x_a - 1.3}] Y [expr {$hold_width + 4.0 + $inverter_y}]]
set widths [dict create mf_inv_min 4.0 mf_inv_drive 4.0 mf_inv_late 5.0 mf_nand2 6.8 mf_nand3 9.0 \
    mf_qualify [expr {$timer_width + 8.0}] mf_hold [expr {$hold_width + 8.0}]]

# TOP CELL
load mf_decoder
set row {
    xtm1 mf_inv_min {A TM1 Y TM1_B}
    xtm0 mf_inv_min {A TM0 Y TM0_B}
    xsel10 mf_nand2 {A TM1 B TM0_B Y SEL10_B}
    xq10 mf_hold {A SEL10_B Y Q10}
    xq10b mf_inv_min {A Q10 Y Q10_B}
    xrefb mf_nand2 {A Q10_B B IN_OFF Y EN_REF_B}
    xref mf_inv_drive {A EN_REF_B Y EN_REF}
    xrefoff mf_inv_late {A EN_REF Y REF_OFF}
    xinb mf_nand3 {A Q10 B OUT_OFF C REF_OFF Y EN_IN_B}
    xin mf_inv_drive {A EN_IN_B Y EN_IN}
    xinoff mf_inv_late {A EN_IN Y IN_OFF}
    xsel01 mf_nand3 {A TM1_B B TM0 C READY Y SEL01_B}
    xq01 mf_hold {A SEL01_B Y Q01}
    xoutb mf_nand2 {A Q01 B IN_OFF Y EN_OUT_B}
    xout mf_inv_drive {A EN_OUT_B Y EN_OUT}
    xoutoff mf_inv_late {A EN_OUT Y OUT_OFF}
    xsel11 mf_nand2 {A TM1 B TM0 Y SEL11_B}
    xq11 mf_hold {A SEL11_B Y Q11}
    xpdb mf_inv_drive {A Q11 Y PDB}
    xpd mf_inv_drive {A PDB Y PD}
    xpdoff mf_inv_min {A PD Y PD_OFF}
    xawake mf_nand2 {A PD_OFF B HEAD Y AWAKE_B}
    xwake1 mf_qualify {A AWAKE_B Y HALF}
    xhalfb mf_inv_min {A HALF Y HALF_B}
    xwake2 mf_qualify {A HALF_B Y TWO}
    xtwob mf_inv_min {A TWO Y TWO_B}
    xwake3 mf_qualify {A TWO_B Y READY}
    xw mf_inv_drive {A READY Y W}
    xreadyb mf_inv_min {A READY Y READY_B}
    xwb mf_inv_drive {A READY_B Y WB}
}

# PLACEMENT
# Pins of every net, as x and the pin's own y
set x 0.0
set net_pins [dict create]
foreach {name cell connections} $row {
    place $cell $name $x 0
    foreach {pin net} $connections {
        set y [expr {$pin eq "Y" ? $pin_out : $pin_in}]
        dict lappend net_pins $net [list [expr {$x + [dict get $pins $cell $pin]}] $y]
    }
    set x [expr {$x + [dict get $widths $cell]}]
}
set row_width $x

# RAILS
rect m1 0 0 $row_width 0.5
rect m1 0 $vdd_rail $row_width [expr {$vdd_rail + 0.5}]

# ROUTING
# One m4 track a net above the row; each pin climbs to it on m3 from a via2 on its pad.
set ports {TM1 TM0 HEAD EN_REF EN_REF_B EN_IN EN_IN_B EN_OUT EN_OUT_B PD PDB W WB}
set index 0
foreach net [dict keys $net_pins] {
    set y_track [expr {$track_y0 + $index * $track_pitch}]
    set xs {}
    foreach point [dict get $net_pins $net] {
        lassign $point xp yp
        lappend xs $xp
        pad via2 $xp $yp 0.3
        rect m3 [expr {$xp - 0.2}] $yp [expr {$xp + 0.2}] $y_track
        pad via3 $xp $y_track 0.3
    }
    set x_left [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set x_right [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    if {[lsearch $ports $net] >= 0} {
        set x_left -2.0
    }
    rect m4 $x_left [expr {$y_track - 0.2}] $x_right [expr {$y_track + 0.2}]
    dict set track_left $net $x_left
    dict set track_y $net $y_track
    incr index
}

# PORTS
proc port_label {name layer x1 y1 x2 y2 index} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}
port_label VDD m1 0 $vdd_rail 1.0 [expr {$vdd_rail + 0.5}] 1
port_label VSS m1 0 0 1.0 0.5 2
set index 3
foreach net $ports {
    set y_track [dict get $track_y $net]
    port_label $net m4 -2.0 [expr {$y_track - 0.2}] -1.4 [expr {$y_track + 0.2}] $index
    incr index
}

select top cell
gds write mf_decoder.gds
quit -noprompt
