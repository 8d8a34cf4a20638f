units microns
cellname rename (UNNAMED) mf_bias

# SIZES
set mirror {w 2.5 l 4 nf 1}             ;# half of M1 or M2
set pulldown {w 2 l 0.5 nf 1}           ;# M3
set series {w 2 l 1 nf 1}               ;# M4

# DRAWING PROCEDURES

source [file join [file dirname [info script]] draw.tcl]

# DEVICE CELLS
set mirror_unit [generate nfet_g5v0d10v5 [concat $mirror {guard 0}]]
set pulldown_cell [generate nfet_g5v0d10v5 [concat $pulldown {guard 0}]]
set series_cell [generate nfet_g5v0d10v5 [concat $series {guard 0}]]

# MIRROR ROW
# Halves of M1 (diode) and M2 in the order M1 M2 M2 M1 between two dummies,
# which have gate, source and drain on VSS.
set ym 0.0
set pitch 5.4
set roles {dummy 1 2 2 1 dummy}
set w [dict get $mirror w]
set vss_y [expr {$ym - 0.6}]
set icore_y [expr {$ym + 0.6}]
foreach role $roles index {0 1 2 3 4 5} {
    set x [expr {$index * $pitch}]
    place $mirror_unit mirror_$role$index $x $ym
    drop [strip $x $mirror 0] $vss_y 0.5
    switch $role {
        dummy {
            tie $x $ym $mirror -1
            drop [strip $x $mirror 1] $vss_y 0.5
        }
        1 { jumper $x $ym $mirror 1 1 }
        2 { drop [strip $x $mirror 1] $icore_y 0.5 }
    }
}
set first $pitch
set final [expr {4 * $pitch}]
set bar_y [list [expr {$ym + $w / 2.0 + 0.16}] [expr {$ym + $w / 2.0 + 0.7}]]
rect m1 [expr {[strip $first $mirror 0] - 0.115}] [lindex $bar_y 0] [expr {[strip $final $mirror 1] + 0.115}] [lindex $bar_y 1]

# POWER-DOWN ROW
# M3 pulls the mirror gates to VSS, M4 joins IBIAS to the diode.
set ys 6.5
set x3 6.0
set x4 9.0
place $pulldown_cell m3 $x3 $ys
place $series_cell m4 $x4 $ys
foreach x [list [strip $x3 $pulldown 0] [strip $x3 $pulldown 1] [strip $x4 $series 0] [strip $x4 $series 1]] {
    drop $x $ys 0.5
}
gate_bar $x3 $ys $pulldown 1
lassign [gate_bar $x4 $ys $series 1] gate_bottom gate_top

# BOX AND TAPS
set box [list [expr {-$pitch / 2.0 - 0.59}] -3.0 [expr {5.5 * $pitch + 0.59}] 9.6]
lassign $box x1 y1 x2 y2
ring p {*}$box
set top [expr {$y2 + 1.5}]

# VSS
band m2 [expr {$x1 - 0.5}] [expr {$x2 + 0.5}] $vss_y 0.5
foreach x [list [expr {$x1 - 0.5}] $x2] {
    via via1 $x [expr {$vss_y - 0.25}] [expr {$x + 0.5}] [expr {$vss_y + 0.25}]
}
set s3 [strip $x3 $pulldown 0]
rect m2 [expr {$s3 - 0.25}] [expr {$vss_y - 0.25}] [expr {$s3 + 0.25}] [expr {$ys + 0.25}]
port_label VSS m1 [expr {$x1 - 0.5}] [expr {$y1 - 0.5}] [expr {$x1 + 2.0}] $y1 5

# DIODE NODE
# M3's drain and M4's source, down to the gate bar of the mirror row
rect m2 [expr {[strip $x3 $pulldown 1] - 0.25}] [expr {$ys - 0.25}] [expr {[strip $x4 $series 0] + 0.25}] [expr {$ys + 0.25}]
via via1 7.0 [lindex $bar_y 0] 7.5 [lindex $bar_y 1]
rect m2 7.0 [lindex $bar_y 0] 7.5 [expr {$ys + 0.25}]

# ICORE
band m2 [expr {[strip [expr {2 * $pitch}] $mirror 1] - 0.25}] [expr {$x2 + 2.0}] $icore_y 0.5
port_label ICORE m2 [expr {$x2 + 1.5}] [expr {$icore_y - 0.25}] [expr {$x2 + 2.0}] [expr {$icore_y + 0.25}] 4

# PD, PDB AND IBIAS TO THE TOP EDGE
via via1 [expr {$x3 - 0.3}] $gate_bottom [expr {$x3 + 0.3}] $gate_top
rect m2 [expr {$x3 - 0.3}] $gate_bottom [expr {$x3 + 0.3}] $top
port_label PD m2 [expr {$x3 - 0.3}] [expr {$top - 0.5}] [expr {$x3 + 0.3}] $top 2
# The PDB via sits at the left end of M4's gate bar, so its riser clears IBIAS's by 0.24 um.
set pdb_x [expr {[strip $x4 $series 0] + 0.2}]
via via1 $pdb_x $gate_bottom [expr {$pdb_x + 0.6}] $gate_top
rect m2 $pdb_x $gate_bottom [expr {$pdb_x + 0.6}] $top
port_label PDB m2 $pdb_x [expr {$top - 0.5}] [expr {$pdb_x + 0.6}] $top 3
set s4 [strip $x4 $series 1]
rect m2 [expr {$s4 - 0.25}] [expr {$ys - 0.25}] [expr {$s4 + 0.25}] $top
port_label IBIAS m2 [expr {$s4 - 0.25}] [expr {$top - 0.5}] [expr {$s4 + 0.25}] $top 1

select top cell
gds write mf_bias.gds
quit -noprompt
