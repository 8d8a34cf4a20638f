proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc via {cut x1 y1 x2 y2} {
    set metals [dict get {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}} $cut]
    foreach layer $metals { rect $layer $x1 $y1 $x2 $y2 }
    rect $cut [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
}

# Cuts are stepped upwards by 0.7 um rather than stacked on one spot.
proc climb {x y levels} {
    foreach cut {via1 via2 via3} upper {m2 m3 m4} count {1 2 3} {
        via $cut [expr {$x - 0.3}] $y [expr {$x + 0.3}] [expr {$y + 0.5}]
        if {$count == $levels} {
            return $y
        }
        rect $upper [expr {$x - 0.3}] $y [expr {$x + 0.3}] [expr {$y + 1.2}]
        set y [expr {$y + 0.7}]
    }
}

# One tap bar with its contacts, running along x or y.
proc tap_bar {kind x1 y1 x2 y2 along} {
    lassign [dict get {n {mvnsubdiff mvnsubdiffcont} p {mvpsubdiff mvpsubdiffcont} plv {psubdiff psubdiffcont}} $kind] diff cont
    rect $diff $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    foreach {layer end side} [list $cont 0.2 0.165 li 0.12 0.105 mcon 0.3 0.165] {
        if {$along eq "x"} {
            rect $layer [expr {$x1 + $end}] [expr {$y1 + $side}] [expr {$x2 - $end}] [expr {$y2 - $side}]
        } else {
            rect $layer [expr {$x1 + $side}] [expr {$y1 + $end}] [expr {$x2 - $side}] [expr {$y2 - $end}]
        }
    }
}

# Tap ring of 0.5 um bars around the inner box.
proc ring {kind x1 y1 x2 y2} {
    tap_bar $kind [expr {$x1 - 0.5}] [expr {$y1 - 0.5}] [expr {$x2 + 0.5}] $y1 x
    tap_bar $kind [expr {$x1 - 0.5}] $y2 [expr {$x2 + 0.5}] [expr {$y2 + 0.5}] x
    tap_bar $kind [expr {$x1 - 0.5}] $y1 $x1 $y2 y
    tap_bar $kind $x2 $y1 [expr {$x2 + 0.5}] $y2 y
}

proc generate {type parameters} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type scratch {*}$parameters
    set def [instance list celldef scratch]
    delete
    return $def
}

proc place {def name x y} {
    getcell $def child 0 0 parent $x $y
    identify $name
}

# Source and drain strip k of a device centred on x.
proc strip {x parameters k} {
    set l [dict get $parameters l]
    set nf [dict get $parameters nf]
    return [expr {$x + ($k - $nf / 2.0) * ($l + 0.29)}]
}

# m1 to m2 on strip x, across a band centred on y.
proc drop {x y height} {
    via via1 [expr {$x - 0.25}] [expr {$y - $height / 2.0}] [expr {$x + 0.25}] [expr {$y + $height / 2.0}]
}

proc band {layer x1 x2 y height} {
    rect $layer $x1 [expr {$y - $height / 2.0}] $x2 [expr {$y + $height / 2.0}]
}

# m1 bar over the gate contacts above (side 1) or below (side -1) the channel.
proc gate_bar {x y parameters side} {
    set w [dict get $parameters w]
    set nf [dict get $parameters nf]
    set near [expr {$y + $side * ($w / 2.0 + 0.16)}]
    set far [expr {$y + $side * ($w / 2.0 + 0.6)}]
    rect m1 [expr {[strip $x $parameters 0] + 0.2}] [expr {min($near, $far)}] \
        [expr {[strip $x $parameters $nf] - 0.2}] [expr {max($near, $far)}]
    return [list [expr {min($near, $far)}] [expr {max($near, $far)}]]
}

# Shorts a strip end to the gate bar beside it, for diodes.
proc jumper {x y parameters k side} {
    set w [dict get $parameters w]
    set xs [strip $x $parameters $k]
    set inner [expr {$y + $side * ($w / 2.0 - 0.2)}]
    set outer [expr {$y + $side * ($w / 2.0 + 0.3)}]
    rect m1 [expr {$xs - 0.115}] [expr {min($inner, $outer)}] [expr {$xs + 0.115}] [expr {max($inner, $outer)}]
}

# Gate, source and drain of a one-finger dummy in one m1 patch.
proc tie {x y parameters side} {
    set w [dict get $parameters w]
    set inner [expr {$y + $side * ($w / 2.0 - 0.2)}]
    set outer [expr {$y + $side * ($w / 2.0 + 0.6)}]
    rect m1 [expr {[strip $x $parameters 0] - 0.115}] [expr {min($inner, $outer)}] \
        [expr {[strip $x $parameters 1] + 0.115}] [expr {max($inner, $outer)}]
}

proc port_label {name layer x1 y1 x2 y2 {index ""}} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    if {$index ne ""} {
        port make $index
    }
}

# m1 from a terminal at y to the m2 track at the given height, with its via1.
proc pin {x y track} {
    rect m1 [expr {$x - 0.115}] [expr {min($y, $track)}] [expr {$x + 0.115}] [expr {max($y, $track)}]
    via via1 [expr {$x - 0.25}] [expr {$track - 0.25}] [expr {$x + 0.25}] [expr {$track + 0.25}]
}
