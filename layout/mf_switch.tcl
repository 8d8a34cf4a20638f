units microns
cellname rename (UNNAMED) mf_switch

# SIZES
set sref {w 5 l 0.5 nf 2}
set dummy {w 5 l 0.5 nf 1}
set sin_n {w 5 l 0.5 nf 1}
set sin_p {w 5 l 0.5 nf 2}
set sout_n {w 4 l 0.5 nf 1}
set sout_p {w 4 l 0.5 nf 2}
set riso_l 18.95                       ;# one of three segments in series

# DRAWING PROCEDURES

source [file join [file dirname [info script]] draw.tcl]

# DEVICE CELLS
set sref_cell [generate nfet_g5v0d10v5 [concat $sref {guard 0}]]
set dummy_cell [generate nfet_g5v0d10v5 [concat $dummy {guard 0}]]
set sin_n_cell [generate nfet_g5v0d10v5 [concat $sin_n {guard 0}]]
set sin_p_cell [generate pfet_g5v0d10v5 [concat $sin_p {guard 0}]]
set sout_n_cell [generate nfet_g5v0d10v5 [concat $sout_n {guard 0}]]
set sout_p_cell [generate pfet_g5v0d10v5 [concat $sout_p {guard 0}]]
set riso_cell [generate res_high_po_1p41 [list l $riso_l guard 0]]

# NMOS ROW
# S_REF's dummy, S_REF, the NMOS of S_IN and the NMOS of S_OUT. Four m2 tracks cross
# the row and each strip drops onto its own net's track.
set yn 0.0
set xd -3.0
set xr 0.0
set xi 3.0
set xo 6.0
place $dummy_cell dummy $xd $yn
place $sref_cell sref $xr $yn
place $sin_n_cell sin_n $xi $yn
place $sout_n_cell sout_n $xo $yn
set vref_y [expr {$yn + 1.5}]
set inp_y [expr {$yn + 0.5}]
set atb_y [expr {$yn - 0.5}]
set xo_y [expr {$yn - 1.5}]
foreach k {0 2} { drop [strip $xr $sref $k] $vref_y 0.5 }
foreach k {0 1} { drop [strip $xd $dummy $k] $inp_y 0.5 }
drop [strip $xr $sref 1] $inp_y 0.5
drop [strip $xi $sin_n 1] $inp_y 0.5
drop [strip $xi $sin_n 0] $atb_y 0.5
drop [strip $xo $sout_n 0] $atb_y 0.5
drop [strip $xo $sout_n 1] $xo_y 0.5

# The ring is 1.145 um from the outer strips, where the thick-oxide regions of the
# devices and of the tap merge; a little further out they break hvi.2a.
set nmos_box {-4.54 -4.0 7.54 4.0}
ring p {*}$nmos_box
set bottom -6.0

# NMOS gates to the bottom edge
foreach x [list $xd $xr $xi $xo] parameters [list $dummy $sref $sin_n $sout_n] name {EN_REF_B EN_REF EN_IN EN_OUT} index {8 7 9 11} {
    lassign [gate_bar $x $yn $parameters -1] low high
    via via1 [expr {$x - 0.3}] $low [expr {$x + 0.3}] $high
    rect m2 [expr {$x - 0.3}] $bottom [expr {$x + 0.3}] $high
    port_label $name m2 [expr {$x - 0.3}] $bottom [expr {$x + 0.3}] [expr {$bottom + 0.5}] $index
}

# PMOS ROW
# S_IN and S_OUT, each drain between two source strips on the ATB, in an n-well on VDD
set yp 13.0
set xpi 1.0
set xpo 5.0
place $sin_p_cell sin_p $xpi $yp
place $sout_p_cell sout_p $xpo $yp
set p_inp_y [expr {$yp + 1.5}]
set p_atb_y [expr {$yp + 0.5}]
set p_xo_y [expr {$yp - 0.5}]
foreach k {0 2} {
    drop [strip $xpi $sin_p $k] $p_atb_y 0.5
    drop [strip $xpo $sout_p $k] $p_atb_y 0.5
}
drop [strip $xpi $sin_p 1] $p_inp_y 0.5
drop [strip $xpo $sout_p 1] $p_xo_y 0.5

set pmos_box {-1.2 9.0 7.0 17.0}
ring n {*}$pmos_box
lassign $pmos_box x1 y1 x2 y2
rect nwell [expr {$x1 - 0.9}] [expr {$y1 - 0.9}] [expr {$x2 + 0.9}] [expr {$y2 + 0.9}]
port_label VDD m1 [expr {$x1 - 0.5}] $y2 [expr {$x1 + 2.0}] [expr {$y2 + 0.5}] 1
set top 19.5

# PMOS gates to the top edge
foreach x [list $xpi $xpo] parameters [list $sin_p $sout_p] name {EN_IN_B EN_OUT_B} index {10 12} {
    lassign [gate_bar $x $yp $parameters 1] low high
    via via1 [expr {$x - 0.3}] $low [expr {$x + 0.3}] $high
    rect m2 [expr {$x - 0.3}] $low [expr {$x + 0.3}] $top
    port_label $name m2 [expr {$x - 0.3}] [expr {$top - 0.5}] [expr {$x + 0.3}] $top $index
}

# ISOLATION RESISTOR
# Three segments in series, joined at alternate ends on m2: XO enters the first
# at the bottom beside the NMOS row, and OUT leaves the third at the top.
set riso_end [expr {$riso_l / 2.0 + 1.0}]
set yres [expr {$xo_y + $riso_end}]
set res_low $xo_y
set res_high [expr {$yres + $riso_end}]
set segments {11.0 13.5 16.0}
foreach x $segments index {0 1 2} {
    place $riso_cell riso_$index $x $yres
    foreach y [list $res_low $res_high] {
        via via1 [expr {$x - 0.3}] [expr {$y - 0.5}] [expr {$x + 0.3}] [expr {$y + 0.5}]
    }
}
lassign $segments xa xb xc
rect m2 [expr {$xa - 0.3}] [expr {$res_high - 0.5}] [expr {$xb + 0.3}] [expr {$res_high + 0.5}]
rect m2 [expr {$xb - 0.3}] [expr {$res_low - 0.5}] [expr {$xc + 0.3}] [expr {$res_low + 0.5}]
set res_box [list [expr {$xa - 1.5}] [expr {$yres - $riso_l / 2.0 - 3.2}] [expr {$xc + 1.5}] [expr {$yres + $riso_l / 2.0 + 3.2}]]
ring plv {*}$res_box
set res_top [expr {max([lindex $res_box 3] + 1.0, $top)}]
rect m2 [expr {$xc - 0.3}] [expr {$res_high - 0.5}] [expr {$xc + 0.3}] $res_top
port_label OUT m2 [expr {$xc - 0.3}] [expr {$res_top - 0.5}] [expr {$xc + 0.3}] $res_top 6

# VSS
# One strap joins the tap rings of the NMOS row and the resistor.
lassign $nmos_box x1 y1 x2 y2
rect m1 $x2 [expr {$y1 - 0.5}] [expr {[lindex $res_box 0] - 0.5}] $y1
port_label VSS m1 [expr {$x1 - 0.5}] [expr {$y1 - 0.5}] [expr {$x1 + 2.0}] $y1 2

# TRACKS
set left -6.0
band m2 $left [expr {[strip $xr $sref 2] + 0.25}] $vref_y 0.5
port_label VREF m2 $left [expr {$vref_y - 0.25}] [expr {$left + 0.5}] [expr {$vref_y + 0.25}] 3
band m2 $left [expr {[strip $xi $sin_n 1] + 0.25}] $inp_y 0.5
port_label INP m2 $left [expr {$inp_y - 0.25}] [expr {$left + 0.5}] [expr {$inp_y + 0.25}] 5
band m2 [expr {[strip $xi $sin_n 0] - 0.25}] [expr {[strip $xo $sout_n 0] + 0.25}] $atb_y 0.5
band m2 [expr {[strip $xo $sout_n 1] - 0.25}] [expr {$xa + 0.3}] $xo_y 0.5
band m2 -1.6 [expr {[strip $xpi $sin_p 1] + 0.25}] $p_inp_y 0.5
band m2 $left [expr {[strip $xpo $sout_p 2] + 0.25}] $p_atb_y 0.5
port_label ATB m2 $left [expr {$p_atb_y - 0.25}] [expr {$left + 0.5}] [expr {$p_atb_y + 0.25}] 4
band m2 [expr {[strip $xpo $sout_p 1] - 0.25}] 9.3 $p_xo_y 0.5

# ROWS JOINED ON M3
foreach x {-1.3 3.2 9.0} low [list $inp_y $atb_y $xo_y] high [list $p_inp_y $p_atb_y $p_xo_y] {
    via via2 [expr {$x - 0.3}] [expr {$low - 0.25}] [expr {$x + 0.3}] [expr {$low + 0.25}]
    via via2 [expr {$x - 0.3}] [expr {$high - 0.25}] [expr {$x + 0.3}] [expr {$high + 0.25}]
    rect m3 [expr {$x - 0.3}] [expr {$low - 0.25}] [expr {$x + 0.3}] [expr {$high + 0.25}]
}

select top cell
gds write mf_switch.gds
quit -noprompt
