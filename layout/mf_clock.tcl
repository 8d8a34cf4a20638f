units microns
cellname rename (UNNAMED) mf_clock

# ROW GEOMETRY
# One row as in mf_decoder: VSS tap and rail at the bottom, NMOS diffusion from y_n,
# gate lines and input pads in the middle band, PMOS diffusion from y_p in an n-well,
# and the VDD tap and rail on top.
set y_n 1.6
set y_p 9.0
set well_bottom 8.0
set vdd_rail 15.0
set cell_top 16.5
set pin_in 7.0                          ;# input pads, m2
set column_space 0.9                    ;# via2 pad and metal3 spacing
set long_l 7                            ;# M1L and M2L

# DRAWING PROCEDURES

source [file join [file dirname [info script]] draw.tcl]

proc pad {cut x y half} {
    via $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Source or drain strip of a one-finger device centred on x (side -1 left, 1 right).
proc edge {x l side} {
    return [expr {$x + $side * ($l / 2.0 + 0.145)}]
}

# One device with its gate contact towards the middle band. With a contact on one side
# only, the generator moves the diffusion off the origin (see mf_decoder).
proc device {kind name x w l} {
    global y_n y_p
    if {$kind eq "n"} {
        set def [generate nfet_g5v0d10v5 [list w $w l $l nf 1 guard 0 topc 1 botc 0]]
        place $def $name $x [expr {$y_n + $w / 2.0 + 0.155}]
    } else {
        set def [generate pfet_g5v0d10v5 [list w $w l $l nf 1 guard 0 topc 0 botc 1]]
        place $def $name $x [expr {$y_p + $w / 2.0 - 0.18}]
    }
}

proc centre {kind w} {
    global y_n y_p
    return [expr {($kind eq "n" ? $y_n : $y_p) + $w / 2.0}]
}

proc to_rail {kind x w} {
    global vdd_rail
    if {$kind eq "n"} {
        rect m1 [expr {$x - 0.115}] 0.4 [expr {$x + 0.115}] [centre n $w]
    } else {
        rect m1 [expr {$x - 0.115}] [centre p $w] [expr {$x + 0.115}] [expr {$vdd_rail + 0.1}]
    }
}

proc join_strips {kind x1 x2 w} {
    set y [centre $kind $w]
    rect m1 [expr {$x1 - 0.115}] [expr {$y - 0.2}] [expr {$x2 + 0.115}] [expr {$y + 0.2}]
}

proc gate_line {x wn} {
    global y_n y_p
    rect m1 [expr {$x - 0.23}] [expr {$y_n + $wn + 0.16}] [expr {$x + 0.23}] [expr {$y_p - 0.205}]
}

# PMOS gate straight down to the VSS rail, where no NMOS stands below it.
proc gate_to_vss {x} {
    global y_p
    rect m1 [expr {$x - 0.23}] 0.4 [expr {$x + 0.23}] [expr {$y_p - 0.205}]
}

# Gate contact of a device without a partner, down or up to the input pad level.
proc gate_stub {x kind} {
    global y_n y_p pin_in
    if {$kind eq "n"} {
        rect m1 [expr {$x - 0.23}] [expr {$y_n + 0.42 + 0.16}] [expr {$x + 0.23}] [expr {$pin_in + 0.25}]
    } else {
        rect m1 [expr {$x - 0.23}] [expr {$pin_in - 0.25}] [expr {$x + 0.23}] [expr {$y_p - 0.205}]
    }
}

# NET PINS
# Every pin is an m2 pad that climbs on metal3 to its net's track. An NMOS pad sits
# 0.2 um below the diffusion centre, clear of the gate contact above a 0.42 um channel.
set net_pins [dict create]

proc add_pin {net x y} {
    global net_pins
    dict lappend net_pins $net [list $x $y]
}

proc strip_pin {kind x w net} {
    set y [expr {[centre $kind $w] + ($kind eq "n" ? -0.2 : 0.1)}]
    pad via1 $x $y 0.25
    add_pin $net $x $y
}

proc gate_pin {x_gate x_pad net} {
    global pin_in
    rect m1 [expr {min($x_gate, $x_pad) - 0.25}] [expr {$pin_in - 0.25}] [expr {max($x_gate, $x_pad) + 0.25}] [expr {$pin_in + 0.25}]
    pad via1 $x_pad $pin_in 0.25
    add_pin $net $x_pad $pin_in
}

# GATES
# Each procedure draws one gate from x0 and returns the x where the next one starts.
# NMOS 0.42/0.5 and PMOS 0.84/0.5 unless the gate says otherwise.

proc inverter {x0 name input output} {
    set x [expr {$x0 + 2.0}]
    device p ${name}p $x 0.84 0.5
    device n ${name}n $x 0.42 0.5
    to_rail n [edge $x 0.5 -1] 0.42
    to_rail p [edge $x 0.5 -1] 0.84
    gate_line $x 0.42
    gate_pin $x [expr {$x - 1.4}] $input
    strip_pin n [edge $x 0.5 1] 0.42 $output
    strip_pin p [edge $x 0.5 1] 0.84 $output
    return [expr {$x0 + 4.0}]
}

# NMOS in parallel, PMOS in series from VDD through the first input's device.
proc nor2 {x0 name a b output} {
    set xa [expr {$x0 + 2.0}]
    set xb [expr {$xa + 2.4}]
    foreach x [list $xa $xb] k {1 2} {
        device p ${name}p$k $x 0.84 0.5
        device n ${name}n$k $x 0.42 0.5
        gate_line $x 0.42
        to_rail n [edge $x 0.5 -1] 0.42
        strip_pin n [edge $x 0.5 1] 0.42 $output
    }
    to_rail p [edge $xa 0.5 -1] 0.84
    join_strips p [edge $xa 0.5 1] [edge $xb 0.5 -1] 0.84
    strip_pin p [edge $xb 0.5 1] 0.84 $output
    gate_pin $xa [expr {$xa - 1.4}] $a
    gate_pin $xb [expr {$xb + 1.4}] $b
    return [expr {$x0 + 7.0}]
}

# PMOS in parallel, NMOS in series from the output through the first input's device.
# The second input's pair has gate length lb.
proc nand2 {x0 name a b output lb} {
    set xa [expr {$x0 + 2.0}]
    set xb [expr {$xa + 2.15 + $lb / 2.0}]
    device p ${name}p1 $xa 0.84 0.5
    device n ${name}n1 $xa 0.42 0.5
    device p ${name}p2 $xb 0.84 $lb
    device n ${name}n2 $xb 0.42 $lb
    gate_line $xa 0.42
    gate_line $xb 0.42
    to_rail p [edge $xa 0.5 -1] 0.84
    to_rail p [edge $xb $lb 1] 0.84
    join_strips p [edge $xa 0.5 1] [edge $xb $lb -1] 0.84
    strip_pin p [expr {([edge $xa 0.5 1] + [edge $xb $lb -1]) / 2.0}] 0.84 $output
    strip_pin n [edge $xa 0.5 -1] 0.42 $output
    join_strips n [edge $xa 0.5 1] [edge $xb $lb -1] 0.42
    to_rail n [edge $xb $lb 1] 0.42
    gate_pin $xa [expr {$xa - 1.4}] $a
    set x_pad [expr {$xb + $lb / 2.0 + 1.0}]
    gate_pin $xb $x_pad $b
    return [expr {$x_pad + 1.0}]
}

# The switch PMOS, the long PMOS and the 0.42/0.5 PMOS in series from VDD, their gates
# on VSS, and the reset NMOS beside the last one, so the output is one column at the
# right end next to the NAND that it feeds.
proc delay {x0 name input output} {
    global y_p long_l
    set xs [expr {$x0 + 2.0}]
    set xl [expr {$xs + 2.15 + $long_l / 2.0}]
    set xt [expr {$xl + 2.15 + $long_l / 2.0}]
    set xr [expr {$xt + 0.79}]
    device p ${name}s $xs 0.42 0.5
    device p ${name}l $xl 0.42 $long_l
    device p ${name}t $xt 0.42 0.5
    device n ${name}r $xr 0.42 0.5
    to_rail p [edge $xs 0.5 -1] 0.42
    join_strips p [edge $xs 0.5 1] [edge $xl $long_l -1] 0.42
    join_strips p [edge $xl $long_l 1] [edge $xt 0.5 -1] 0.42
    strip_pin p [edge $xt 0.5 1] 0.42 $output
    strip_pin n [edge $xr 0.5 -1] 0.42 $output
    to_rail n [edge $xr 0.5 1] 0.42

    # Both VSS gates on one bar along their contacts, down to the rail under the long device
    rect m1 [expr {$xl - $long_l / 2.0 + 0.02}] [expr {$y_p - 0.435}] [expr {$xt + 0.23}] [expr {$y_p - 0.205}]
    gate_to_vss $xl

    gate_stub $xs p
    gate_pin $xs [expr {$xs - 1.4}] $input
    gate_stub $xr n
    gate_pin $xr [expr {$xr + 1.2}] $input
    return [expr {$xr + 2.2}]
}

# ROW
# The delay of each phase stands just left of the NAND that it feeds.
set x 0.0
set x [inverter $x mid CHOPEN MID]
set x [nor2 $x run MID PD RUN]
set x [inverter $x runb RUN RUNB]
set x [nand2 $x gate CHOPCLK RUN CLK_B 0.5]
set x [inverter $x clk CLK_B CLK]
set x [delay $x d2 P2 P2_OFF]
set x [nand2 $x p1b CLK_B P2_OFF P1_B 2]
set x [inverter $x p1 P1_B P1]
set x [inverter $x o2 P1 O2]
set x [delay $x d1 P1 P1_OFF]
set x [nand2 $x p2b CLK P1_OFF P2_B 2]
set x [inverter $x p2 P2_B P2]
set x [inverter $x o1 P2 O1]
set row_width $x

# RAILS, TAPS AND WELL
tap_bar p 0.4 0 [expr {$row_width - 0.4}] 0.5 x
tap_bar n 0.4 $vdd_rail [expr {$row_width - 0.4}] [expr {$vdd_rail + 0.5}] x
rect m1 0 0 $row_width 0.5
rect m1 0 $vdd_rail $row_width [expr {$vdd_rail + 0.5}]
rect nwell 0 $well_bottom $row_width $cell_top

# COLUMN CHECK
# Metal3 columns of different nets must clear each other's via2 pads.
set columns {}
dict for {net points} $net_pins {
    foreach point $points { lappend columns [list [lindex $point 0] $net] }
}
foreach first $columns {
    foreach second $columns {
        lassign $first x1 net1
        lassign $second x2 net2
        if {$net1 ne $net2 && abs($x1 - $x2) < $column_space} {
            error "columns of $net1 and $net2 are [expr {abs($x1 - $x2)}] um apart"
        }
    }
}

# ROUTING
# Each net climbs on metal3 from its pads to one metal4 track in the middle band, and
# nets share a track where their spans leave 1 um between them. Tracks above the row,
# one a net, loaded every net with 10 to 20 fF (see the note Wiring load on the chopper
# phases).
set track_ys {3.0 4.0 5.0 6.0 8.0}
set spans {}
dict for {net points} $net_pins {
    set xs {}
    foreach point $points { lappend xs [lindex $point 0] }
    lappend spans [list $net [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]]
}
set track_end [lrepeat [llength $track_ys] -1e9]
foreach span [lsort -real -index 1 $spans] {
    lassign $span net x_left x_right
    set track -1
    for {set k 0} {$k < [llength $track_ys]} {incr k} {
        if {[lindex $track_end $k] + 1.0 <= $x_left} {
            set track $k
            break
        }
    }
    if {$track < 0} {
        error "no free track for $net"
    }
    lset track_end $track $x_right
    set y_track [lindex $track_ys $track]
    foreach point [dict get $net_pins $net] {
        lassign $point xp yp
        pad via2 $xp $yp 0.3
        rect m3 [expr {$xp - 0.2}] [expr {min($yp, $y_track)}] [expr {$xp + 0.2}] [expr {max($yp, $y_track)}]
        pad via3 $xp $y_track 0.3
    }
    rect m4 $x_left [expr {$y_track - 0.2}] $x_right [expr {$y_track + 0.2}]
    dict set track_at $net [list $x_left $y_track]
}

# PORTS
set ports {CHOPCLK CHOPEN PD P1 P2 O1 O2 RUN RUNB MID}
port_label VDD m1 0 $vdd_rail 1.0 [expr {$vdd_rail + 0.5}] 1
port_label VSS m1 0 0 1.0 0.5 2
set index 3
foreach net $ports {
    lassign [dict get $track_at $net] x_left y_track
    port_label $net m4 $x_left [expr {$y_track - 0.2}] [expr {$x_left + 0.6}] [expr {$y_track + 0.2}] $index
    incr index
}

select top cell
gds write mf_clock.gds
quit -noprompt
