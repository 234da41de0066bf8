proc um {v} {format %.3fum $v}

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Tap strip along one side of a ring (psd/psc or nsd/nsc), li and m1 on top.
proc tap {diff cont x0 y0 x1 y1} {
    rect $diff [expr {$x0 - 0.12}] [expr {$y0 - 0.12}] [expr {$x1 + 0.12}] [expr {$y1 + 0.12}]
    rect $cont $x0 $y0 $x1 $y1
    rect li [expr {$x0 - 0.08}] [expr {$y0 - 0.08}] [expr {$x1 + 0.08}] [expr {$y1 + 0.08}]
    rect mcon $x0 $y0 $x1 $y1
    rect m1 [expr {$x0 - 0.075}] [expr {$y0 - 0.075}] [expr {$x1 + 0.075}] [expr {$y1 + 0.075}]
}

# Tap row under routing, li only, tied through the ring it meets
proc tap_row {diff cont x0 x1 y} {
    rect $diff [expr {$x0 - 0.12}] [expr {$y - 0.205}] [expr {$x1 + 0.12}] [expr {$y + 0.205}]
    rect $cont $x0 [expr {$y - 0.085}] $x1 [expr {$y + 0.085}]
    rect li [expr {$x0 - 0.08}] [expr {$y - 0.165}] [expr {$x1 + 0.08}] [expr {$y + 0.165}]
}

proc ring {diff cont x0 y0 x1 y1} {
    set h 0.085
    tap $diff $cont [expr {$x0 - $h}] [expr {$y0 - $h}] [expr {$x1 + $h}] [expr {$y0 + $h}]
    tap $diff $cont [expr {$x0 - $h}] [expr {$y1 - $h}] [expr {$x1 + $h}] [expr {$y1 + $h}]
    tap $diff $cont [expr {$x0 - $h}] [expr {$y0 - $h}] [expr {$x0 + $h}] [expr {$y1 + $h}]
    tap $diff $cont [expr {$x1 - $h}] [expr {$y0 - $h}] [expr {$x1 + $h}] [expr {$y1 + $h}]
}

proc model {kind} {lindex $::size($kind) 0}

proc width {kind} {lindex $::size($kind) 1}

proc length {kind} {lindex $::size($kind) 2}

proc pitch {kind} {expr {[length $kind] + 0.29}}

proc halfwidth {kind nf} {expr {$nf * [pitch $kind] / 2.0 + 0.145}}

proc pmos {kind} {string match pfet* [model $kind]}

proc polygap {kind} {expr {[pmos $kind] ? 0.32 : 0.275}}

# A flipped device has its gate contacts below the diffusion instead of above it.
proc cell {kind nf {flip 0}} {
    global cells
    if {![info exists cells($kind/$nf/$flip)]} {
        set cells($kind/$nf/$flip) [magic::gencell_makecell sky130::sky130_fd_pr__[model $kind] \
            w [width $kind] l [length $kind] nf $nf topc [expr {!$flip}] botc $flip guard 0]
    }
    return $cells($kind/$nf/$flip)
}

# One device with its diffusion top at ytop. Columns are listed left to right, then one gate net
# per finger. Column pins are routed down and gate pins up into the channels around the row; a
# flipped device routes its columns up and its gates down.
proc device {row kind nf x ytop columns gates {flip 0}} {
    global down up
    set w [width $kind]
    set yd [expr {$ytop - $w / 2.0}]
    set shift [expr {[pmos $kind] ? 0.18 : 0.155}]
    set origin [expr {$flip ? $yd - $shift : $yd + $shift}]
    box values [um $x] [um $origin] [um $x] [um $origin]
    getcell [cell $kind $nf $flip] child 0 0
    set p [pitch $kind]
    set ycolumn [expr {$flip ? $ytop - 0.1 : $ytop - $w + 0.1}]
    set ygate [expr {$flip ? $ytop - $w - [polygap $kind] : $ytop + [polygap $kind]}]
    for {set k 0} {$k <= $nf} {incr k} {
        set pin [list [expr {$x + ($k - $nf / 2.0) * $p}] $ycolumn [lindex $columns $k]]
        if {$flip} {lappend up($row) $pin} else {lappend down($row) $pin}
    }
    for {set k 0} {$k < $nf} {incr k} {
        set pin [list [expr {$x + ($k + 0.5 - $nf / 2.0) * $p}] $ygate [lindex $gates $k]]
        if {$flip} {lappend down($row) $pin} else {lappend up($row) $pin}
    }
}

# A row is a list of {kind nf columns gates gap}, placed left to right from x = 1.5.
proc place_row {row spec ytop {flip 0}} {
    set x 1.5
    foreach entry $spec {
        lassign $entry kind nf columns gates gap
        set x [expr {$x + $gap + [halfwidth $kind $nf]}]
        device $row $kind $nf $x $ytop $columns $gates $flip
        set x [expr {$x + [halfwidth $kind $nf]}]
    }
    set ::xend($row) $x
}

proc row_depth {spec} {
    set depth 0
    foreach entry $spec {set depth [expr {max($depth, [width [lindex $entry 0]])}]}
    return $depth
}

proc channel_height {above below gap} {
    set count [expr {[llength $above] + [llength $below]}]
    expr {0.9 + $::track_pitch * ($count - 1) + $gap}
}

proc pin {net layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $net c $layer
    if {[lsearch $::ports $net] >= 0} {port make}
}
