# FLOORPLAN
# Distances in um. The blocks keep m1 to m3 to themselves, so the top level runs its signals on m4
# (vertical) and m3 (horizontal, only between the blocks and the buffer row) and its rings on m5.
set ring_gap 1.5           ;# block edge to the inner edge of its ring
set ring_width 2.0
set ring_space 2.0         ;# m5 needs 1.6
set track_pitch 0.8
set track_first 4.5        ;# lowest channel track above the block tops
set row_gap 2.0            ;# highest track to the ground rail of the buffer row
set edge_gap 1.5           ;# VSS ring to the top edge
set strap 1.2              ;# supply straps on m4, one via4 wide
set line 0.34              ;# signal runs on m4, a via3 with its m4 enclosure

set buffer sky130_fd_sc_hd__buf_1
set tapcell sky130_fd_sc_hd__tapvpwrvgnd_1
set row_height 2.72
# Drivers left to right: instance, input net, output net
set drivers {
    xbuf_cmp_out cmp_out_int CMP_OUT
    xdrv_cmp_en  CMP_EN      cmp_en_int
    xdrv_cmp_clk CMP_CLK     cmp_clk_int
    xdrv_trim0   TRIM0       trim0_core
    xdrv_trim1   TRIM1       trim1_core
    xdrv_trim2   TRIM2       trim2_core
    xdrv_trim3   TRIM3       trim3_core
    xdrv_trim4   TRIM4       trim4_core
    xdrv_trim5_n TRIM5_N     trim5_n_core
}
# Pin centres of buf_1 on li from the cell origin, after the kit's LEF
set input_pin {0.275 1.17}
set output_pin {1.205 1.16}

# Block ports on each top-level net
array set core_port {
    trim0_core TRIM0 trim1_core TRIM1 trim2_core TRIM2 trim3_core TRIM3 trim4_core TRIM4
    trim5_n_core TRIM5_N VREF VREF
}
array set cmp_port {VREF INP VTARGET INN cmp_clk_int CLK cmp_en_int EN cmp_out_int OUT VDDD VDDD VSS VSS}
# Channel tracks from the bottom up. VREF takes the lowest and an empty track ("-") parts it from
# the rest: run beside the strobe or the trim bus, it picked up femtofarads from each and the
# strobe kicked it by 0.6 mV.
set tracks {VREF - cmp_out_int cmp_en_int cmp_clk_int trim5_n_core trim4_core trim3_core trim2_core trim1_core trim0_core}
# Macro pins in the schematic's order, with their LEF direction and use
set ports {
    VDDA inout power      VDDD inout power      VSS inout ground
    VREF output signal    VTARGET input signal
    TRIM0 input signal    TRIM1 input signal    TRIM2 input signal    TRIM3 input signal
    TRIM4 input signal    TRIM5_N input signal  CMP_EN input signal   CMP_CLK input signal
    CMP_OUT output signal
}

# HELPERS
proc um {v} {format %.3fum $v}

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Pads and cuts from one layer up to another. Each pad is no smaller than the metal's minimum area.
proc stack {from to x y} {
    set layers {li m1 m2 m3 m4}
    set pads {0 0.32 0.38 0.5 0.34}
    set cuts {mcon via1 via2 via3}
    set sizes {0.17 0.26 0.28 0.32}
    set i0 [lsearch $layers $from]
    set i1 [lsearch $layers $to]
    for {set i [expr {$i0 + 1}]} {$i <= $i1} {incr i} {square [lindex $layers $i] $x $y [lindex $pads $i]}
    for {set i $i0} {$i < $i1} {incr i} {square [lindex $cuts $i] $x $y [lindex $sizes $i]}
}

proc vertical {x y0 y1 {width ""}} {
    if {$width eq ""} {set width $::line}
    set h [expr {$width / 2.0}]
    rect m4 [expr {$x - $h}] [expr {min($y0, $y1)}] [expr {$x + $h}] [expr {max($y0, $y1)}]
}

proc via4 {x y} {
    square m4 $x $y 1.18
    square via4 $x $y 1.18
}

# Ring centred on the rectangle x0 y0 x1 y1
proc ring {x0 y0 x1 y1} {
    set h [expr {$::ring_width / 2.0}]
    rect m5 [expr {$x0 - $h}] [expr {$y0 - $h}] [expr {$x1 + $h}] [expr {$y0 + $h}]
    rect m5 [expr {$x0 - $h}] [expr {$y1 - $h}] [expr {$x1 + $h}] [expr {$y1 + $h}]
    rect m5 [expr {$x0 - $h}] [expr {$y0 - $h}] [expr {$x0 + $h}] [expr {$y1 + $h}]
    rect m5 [expr {$x1 - $h}] [expr {$y0 - $h}] [expr {$x1 + $h}] [expr {$y1 + $h}]
}

# Box values of the last command, in um
proc box_um {} {lmap v [box values] {expr {$v * [cif scale out]}}}

proc bbox_of {cell} {
    load $cell
    select top cell
    return [box_um]
}

# A label's point. The box must be in the cell before findlabel can move it.
proc label_of {cell name} {
    load $cell
    box values 0 0 0 0
    findlabel $name
    lrange [box_um] 0 1
}

# Extent of one layer's paint inside an area of a cell
proc extent {cell layer x0 y0 x1 y1} {
    load $cell
    select clear
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    select area $layer
    set extent [lmap v [select bbox] {expr {$v * [cif scale out]}}]
    select clear
    return $extent
}

# READ THE BLOCKS
# Both blocks carry generated device cells, and two of them can share a name, so a name met twice
# is renamed on reading rather than taken for the same cell.
gds unique yes
gds read build/layout/ibaref_core.gds
gds read build/layout/ibaref_comparator.gds
addpath $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag

lassign [bbox_of ibaref_core] core_left core_bottom core_right core_top
lassign [bbox_of ibaref_comparator] cmp_left cmp_bottom cmp_right cmp_top

# Core trunks: each port's m3 trunk, read where its label sits
foreach {net port} [array get core_port] {
    lassign [label_of ibaref_core $port] x y
    lassign [extent ibaref_core m3 [expr {$x - 0.05}] $core_bottom [expr {$x + 0.05}] $core_top] - - - top
    set core_trunk($net) [list $x [expr {$top - 0.2}]]
}

# Core supply rings: VDDA on the n-tap ring at the top of the nwell, VSS on the p-tap ring at the
# core's bottom edge. Each strap lands where the ring's own m1 is found under it.
lassign [label_of ibaref_core VDDA] vdda_x -
lassign [label_of ibaref_core VSS] vss_x -
lassign [extent ibaref_core nwell $core_left $core_bottom $core_right $core_top] - - nwell_right nwell_top

proc strip_y {x y0 y1} {
    lassign [extent ibaref_core m1 [expr {$x - 0.05}] $y0 [expr {$x + 0.05}] $y1] - bottom - top
    expr {($bottom + $top) / 2.0}
}

set count 4
for {set k 0} {$k < $count} {incr k} {
    set x [expr {$vdda_x + 8.0 + $k * ($nwell_right - $vdda_x - 16.0) / ($count - 1)}]
    lappend vdda_straps $x [strip_y $x [expr {$nwell_top - 1.0}] $nwell_top]
    set x [expr {$vss_x + 12.0 + $k * ($core_right - $vss_x - 24.0) / ($count - 1)}]
    lappend vss_straps $x [strip_y $x $core_bottom [expr {$core_bottom + 0.6}]]
}

# PLACEMENT
# The comparator sits right of the core, tops aligned, with both rings and their spacing between.
set ring_offset [expr {$ring_gap + $ring_width / 2.0}]
set cmp_dx [expr {$core_right + 2 * ($ring_gap + $ring_width) + $ring_space - $cmp_left}]
set cmp_dy [expr {$core_top - $cmp_top}]
foreach {net port} [array get cmp_port] {
    lassign [label_of ibaref_comparator $port] x y
    set cmp_pin($net) [list [expr {$x + $cmp_dx}] [expr {$y + $cmp_dy}]]
}

load ibaref_top
box values 0 0 0 0
getcell ibaref_core child 0 0
identify xcore
box values [um $cmp_dx] [um $cmp_dy] [um $cmp_dx] [um $cmp_dy]
getcell ibaref_comparator child 0 0
identify xcmp

set cmp_left [expr {$cmp_left + $cmp_dx}]
set cmp_right [expr {$cmp_right + $cmp_dx}]
set cmp_bottom [expr {$cmp_bottom + $cmp_dy}]
set top $core_top

# Channel tracks, then the buffer row above them, left end just right of the VTARGET run
set i 0
foreach net $tracks {
    if {$net ne "-"} {set track($net) [expr {$top + $track_first + $i * $track_pitch}]}
    incr i
}
set row_y [expr {$top + $track_first + $i * $track_pitch + $row_gap}]
set row_left [expr {[lindex $cmp_pin(VTARGET) 0] + 3.0}]

set x $row_left
foreach {name in out} $drivers {
    box values [um $x] [um $row_y] [um $x] [um $row_y]
    getcell $tapcell child 0 0
    set x [expr {$x + 0.46}]
    box values [um $x] [um $row_y] [um $x] [um $row_y]
    getcell $buffer child 0 0
    identify $name
    set driver_a($name) [list [expr {$x + [lindex $input_pin 0]}] [expr {$row_y + [lindex $input_pin 1]}] $in]
    set driver_x($name) [list [expr {$x + [lindex $output_pin 0]}] [expr {$row_y + [lindex $output_pin 1]}] $out]
    set x [expr {$x + 1.38}]
}
box values [um $x] [um $row_y] [um $x] [um $row_y]
getcell $tapcell child 0 0
set row_right [expr {$x + 0.46}]

# RINGS
set core_ring [list [expr {$core_left - $ring_offset}] [expr {$core_bottom - $ring_offset}] \
    [expr {$core_right + $ring_offset}] [expr {$core_top + $ring_offset}]]
set cmp_ring [list [expr {$cmp_left - $ring_offset}] [expr {$cmp_bottom - $ring_offset}] \
    [expr {$cmp_right + $ring_offset}] [expr {$top + $ring_offset}]]
set outer [expr {$ring_width + $ring_space}]
set vss_ring [list [expr {[lindex $core_ring 0] - $outer}] [expr {min($core_bottom, $cmp_bottom) - $ring_offset - $outer}] \
    [expr {[lindex $cmp_ring 2] + $outer}] [expr {$row_y + $row_height + $ring_space + $ring_width / 2.0}]]
ring {*}$core_ring
ring {*}$cmp_ring
ring {*}$vss_ring
set edge [expr {[lindex $vss_ring 3] + $ring_width / 2.0 + $edge_gap}]

# SUPPLIES
# VDDA: straps from the core's n-tap ring to its m5 ring, the last one on to the edge
set vdda_ring_top [lindex $core_ring 3]
foreach {x y} $vdda_straps {
    stack m1 m4 $x $y
    vertical $x $y $vdda_ring_top $strap
    via4 $x $vdda_ring_top
}
set vdda_pin_x $x
vertical $x $vdda_ring_top $edge $strap

# VSS of the core: straps from its p-tap ring down to the outer ring
set vss_ring_bottom [lindex $vss_ring 1]
foreach {x y} $vss_straps {
    stack m1 m4 $x $y
    vertical $x $y $vss_ring_bottom $strap
    via4 $x $vss_ring_bottom
}

# Comparator supplies from its port stubs
set vss_ring_top [lindex $vss_ring 3]
set cmp_ring_top [lindex $cmp_ring 3]
lassign $cmp_pin(VDDD) x y
stack m3 m4 $x $y
vertical $x $y $cmp_ring_top
via4 $x $cmp_ring_top
lassign $cmp_pin(VSS) x y
stack m3 m4 $x $y
vertical $x $y $vss_ring_top
via4 $x $vss_ring_top

# Row rails: VSS up at the left end and on to the edge, VDDD down to the comparator ring at the
# right end and up to the edge
set vss_pin_x [expr {$row_left - 1.5}]
set vddd_pin_x [expr {$row_right + 1.5}]
set rail_top [expr {$row_y + $row_height}]
rect m1 [expr {$vss_pin_x - 0.3}] [expr {$row_y - 0.24}] $row_left [expr {$row_y + 0.24}]
rect m1 $row_right [expr {$rail_top - 0.24}] [expr {$vddd_pin_x + 0.3}] [expr {$rail_top + 0.24}]
stack m1 m4 $vss_pin_x $row_y
vertical $vss_pin_x $row_y $edge $strap
via4 $vss_pin_x $vss_ring_top
stack m1 m4 $vddd_pin_x $rail_top
vertical $vddd_pin_x $cmp_ring_top $edge $strap
via4 $vddd_pin_x $cmp_ring_top

# SIGNALS
# Every net on its own m4 columns and its own m3 track
proc drop {net x y} {
    global track
    stack m3 m4 $x $track($net)
    vertical $x $y $track($net)
    lappend ::track_x($net) $x
}
foreach {net pin} [array get core_trunk] {
    lassign $pin x y
    stack m3 m4 $x $y
    drop $net $x $y
}
foreach net {VREF cmp_clk_int cmp_en_int cmp_out_int} {
    lassign $cmp_pin($net) x y
    stack m3 m4 $x $y
    drop $net $x $y
}
foreach {name in out} $drivers {
    foreach pin [list $driver_a($name) $driver_x($name)] {
        lassign $pin x y net
        stack li m4 $x $y
        if {[info exists track($net)]} {
            drop $net $x $y
        } else {
            vertical $x $y $edge
            set pin_x($net) $x
        }
    }
}
foreach net [array names track] {
    set x0 [tcl::mathfunc::min {*}$track_x($net)]
    set x1 [tcl::mathfunc::max {*}$track_x($net)]
    rect m3 [expr {$x0 - 0.25}] [expr {$track($net) - 0.2}] [expr {$x1 + 0.25}] [expr {$track($net) + 0.2}]
}

# VREF and VTARGET straight up to the edge
lassign $core_trunk(VREF) x y
vertical $x $track(VREF) $edge
set pin_x(VREF) $x
lassign $cmp_pin(VTARGET) x y
stack m3 m4 $x $y
vertical $x $y $edge
set pin_x(VTARGET) $x
set pin_x(VDDA) $vdda_pin_x
set pin_x(VDDD) $vddd_pin_x
set pin_x(VSS) $vss_pin_x

# LABELS
set index 1
foreach {net direction use} $ports {
    set x $pin_x($net)
    box values [um [expr {$x - 0.15}]] [um [expr {$edge - 0.5}]] [um [expr {$x + 0.15}]] [um $edge]
    label $net n m4
    port make $index
    port class $direction
    port use $use
    incr index
}

# OUTPUT
select top cell
units microns
puts "ibaref_top size [box size] um"
file mkdir build/layout
gds write build/layout/ibaref_top.gds
lef write build/layout/ibaref_top.lef
quit -noprompt
