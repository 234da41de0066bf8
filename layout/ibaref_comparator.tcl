# SIZES
# Model, finger width and finger length in um, one entry a device kind.
set size(pair)       {pfet_01v8 10.94 4}     ;# MIP, MIN: 16 fingers a side, 175 um in all
set size(tail)       {pfet_01v8 4 4}         ;# MT (4 fingers) and MBP (1) in one diffusion
set size(strobe)     {pfet_01v8 4 0.5}
set size(latchpair)  {pfet_01v8_lvt 4 2}     ;# M1, M2: 2 fingers each
set size(latchp)     {pfet_01v8 2 0.5}
set size(logicp)     {pfet_01v8 0.84 0.5}
set size(latchn)     {nfet_01v8 1 0.5}
set size(reset)      {nfet_01v8 0.5 0.15}
set size(inverter)   {nfet_01v8 0.42 0.5}
set size(logicn)     {nfet_01v8 0.84 0.5}
set size(mirror)     {nfet_01v8 2 8}         ;# MBN, MBM
set size(diode)      {nfet_01v8 2.5 20}      ;# one segment of MLA, MLB
set size(cross)      {nfet_01v8 2 20}        ;# one segment of MXA, MXB
set size(loaddummy)  {nfet_01v8 2.5 1}       ;# poly edge only, a full L=20 dummy would add 40 um a row
set size(moscap)     {nfet_01v8 10 15}       ;# MCA1..3, MCB1..3
# Enable path, each on its own entry so it can be resized alone
set size(reference)  {pfet_01v8 0.5 20}      ;# MBR1, MBR2: W 0.42 at L 20 has no valid ss bin
set size(pbswitch)   {pfet_01v8 0.42 1}      ;# MBPS
set size(nbswitch)   {nfet_01v8 0.42 1}      ;# MBNS
set size(tailswitch) {nfet_01v8 0.42 1}      ;# MTS

set track_pitch 0.5
set ports {VDDD VSS INP INN CLK EN OUT}
set probes {OA OB TAIL SA SB}

# HELPERS
source layout/devices.tcl

# From a ring's m1 up to m3
proc stack {x y} {
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    via1 $x $y
    via2 $x $y
}

proc routed {net} {expr {$::pins($net) > 1}}

# Nets of one side of a row that need a track: a net with a single pin (the inner node of a
# stack drawn in one diffusion) is left alone.
proc nets_of {row index} {
    if {$row eq ""} {return {}}
    set nets {}
    foreach entry $::spec($row) {
        foreach net [lindex $entry $index] {if {[routed $net]} {lappend nets $net}}
    }
    lsort -unique $nets
}

# Nets fall in four groups: the input side (INP, INN, TAIL and the bias PB, NB), the preamplifier
# outputs with their stack nodes, the StrongARM nodes, and the logic. A strobe edge coupled into
# TAIL moves INP through the pair's large gate capacitance, a common-mode step of OA and OB does the
# same, and uneven coupling into SA and SB is an offset of the StrongARM. So each group is kept
# apart from the next by a supply track in the channels and by a VSS trunk among the trunks, and
# the A and B nets of a group are ordered as mirror images.
proc group {net} {
    if {$net in {INP INN TAIL PB NB}} {return 0}
    if {$net in {OA OB} || [string match {m[lx][ab]_*} $net]} {return 1}
    if {$net in {XA SA SB XB}} {return 2}
    return 3
}

proc place {net} {
    set order {mla_1 mla_2 mxa_1 mxa_2 OA OB mlb_2 mlb_3 mxb_2 mxb_3 XA SA SB XB}
    list [group $net] [lsearch $order $net] $net
}

proc by_place {nets} {
    lmap entry [lsort -index 0 -integer [lsort -index 1 -integer [lmap net $nets {place $net}]]] {
        lindex $entry 2
    }
}

# Tracks of one half of a channel, ordered from the row outwards, with supply tracks as shields.
# A shield with no pins of its own is a VSS track named SHIELD1 to SHIELD3.
proc tracks {row index} {
    set supplies {}
    set groups {{} {} {} {}}
    foreach net [by_place [nets_of $row $index]] {
        if {$net in {VDDD VSS}} {lappend supplies $net; continue}
        lset groups [group $net] [concat [lindex $groups [group $net]] $net]
    }
    set order {}
    set spare 1
    foreach members $groups {
        if {$members eq ""} continue
        if {$order ne ""} {
            if {$supplies ne ""} {
                lappend order [lindex $supplies 0]
                set supplies [lrange $supplies 1 end]
            } else {
                lappend order SHIELD$spare
                incr spare
            }
        }
        lappend order {*}$members
    }
    lappend order {*}$supplies
    expr {$index == 2 ? $order : [lreverse $order]}
}

# Horizontal m2 tracks, the column pins of the row above on the upper tracks and the gate pins of
# the row below on the lower ones. A track runs to its net's trunk or ring.
proc channel {above below ytop {gap 0}} {
    global down up tie track_pitch jumper_x
    set upper [tracks $above 2]
    set lower [tracks $below 3]
    set y [expr {$ytop - 0.45}]
    foreach net $upper {set track(u,$net) $y; set y [expr {$y - $track_pitch}]}
    set middle [expr {$y + $track_pitch - $gap / 2.0 - 0.25}]
    set y [expr {$y - $gap}]
    foreach net $lower {set track(l,$net) $y; set y [expr {$y - $track_pitch}]}

    set pins {}
    if {$above ne ""} {foreach p $down($above) {lappend pins [list u {*}$p]}}
    if {$below ne ""} {foreach p $up($below) {lappend pins [list l {*}$p]}}
    foreach p $pins {
        lassign $p half x y0 net
        if {![routed $net]} continue
        set ty $track(${half},$net)
        if {$half eq "u"} {
            rect m1 [expr {$x - 0.13}] [expr {$ty - 0.18}] [expr {$x + 0.13}] $y0
        } else {
            rect m1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] [expr {$ty + 0.18}]
        }
        via1 $x $ty
        lappend xs(${half},$net) $x
    }
    # A shield track spans its half of the channel.
    foreach key [array names track *,SHIELD*] {
        set half [lindex [split $key ,] 0]
        set xs($key) [tcl::mathfunc::max {*}[lmap p $pins {
            expr {[lindex $p 0] eq $half ? [lindex $p 1] : -1e9}
        }]]
    }

    foreach key [array names track] {
        lassign [split $key ,] half net
        set ty $track($key)
        set x0 [tcl::mathfunc::min {*}$xs($key)]
        set x1 [tcl::mathfunc::max {*}$xs($key)]
        if {[info exists tie($net)]} {
            lassign $tie($net) tx kind
            set x0 [expr {min($x0, $tx)}]
            if {$kind eq "ring"} {
                rect m1 [expr {$tx - 0.18}] [expr {$ty - 0.18}] [expr {$tx + 0.18}] [expr {$ty + 0.18}]
                via1 $tx $ty
            } else {
                via2 $tx $ty
                lappend ::trunk_y($net) $ty
            }
        } elseif {$half eq "u" && [info exists track(l,$net)]} {
            # Same net on both halves with no trunk: joined by an m1 jumper right of the rows.
            set jx $jumper_x
            set jumper_x [expr {$jumper_x + 0.6}]
            set x1 [expr {max($x1, $jx)}]
            rect m1 [expr {$jx - 0.13}] [expr {$track(l,$net) - 0.18}] [expr {$jx + 0.13}] [expr {$ty + 0.18}]
            via1 $jx $ty
            via1 $jx $track(l,$net)
            lappend xs(l,$net) $jx
        }
        set extent($key) [list $x0 $x1 $ty]
    }
    foreach key [array names extent] {
        lassign $extent($key) x0 x1 ty
        lassign [split $key ,] half net
        if {$half eq "l" && ![info exists tie($net)]} {
            set x1 [expr {max($x1, [tcl::mathfunc::max {*}$xs($key)])}]
        }
        rect m2 [expr {$x0 - 0.18}] [expr {$ty - 0.13}] [expr {$x1 + 0.18}] [expr {$ty + 0.13}]
    }
    return $middle
}

# ROWS
# PMOS rows sit in one nwell under VDDD, NMOS rows below it. Room between the halves of the
# channel above each row holds a tap row, and above N0 also the nwell ring.
set rows {P0 P1 P2 P3 N0 N1 N2 N3 N4 N5}
array set gap {P0 0 P1 1.2 P2 1.2 P3 1.2 N0 3.4 N1 1.4 N2 1.4 N3 1.4 N4 1.4 N5 1.4}

# Input pair quad, four-finger units ABBA over BAAB, dummies at both ends on VDDD
set spec(P0) {
    {pair 1 {VDDD VDDD} VDDD 0}
    {pair 16 {TAIL OA TAIL OA TAIL OB TAIL OB TAIL OB TAIL OB TAIL OA TAIL OA TAIL}
        {INP INP INP INP INN INN INN INN INN INN INN INN INP INP INP INP} 0.6}
    {pair 1 {VDDD VDDD} VDDD 0.6}
}
set spec(P1) {
    {pair 1 {VDDD VDDD} VDDD 0}
    {pair 16 {TAIL OB TAIL OB TAIL OA TAIL OA TAIL OA TAIL OA TAIL OB TAIL OB TAIL}
        {INN INN INN INN INP INP INP INP INP INP INP INP INN INN INN INN} 0.6}
    {pair 1 {VDDD VDDD} VDDD 0.6}
}
# MBP first, then the four MT fingers. The enable devices come last, with room to their right.
set spec(P2) {
    {tail 5 {PB VDDD TAIL VDDD TAIL VDDD} {PB PB PB PB PB} 0}
    {pbswitch 1 {PB VDDD} EN 1.0}
    {reference 2 {NB mbr_1 VDDD} {ENB ENB} 1.0}
}
# StrongARM with M1 and M2 interdigitated ABBA between M3 and M4, then the latch logic
set spec(P3) {
    {strobe 1 {VDDD ST} CLKB 0}
    {latchp 1 {SA XA} SB 1.0}
    {latchpair 4 {XA ST XB ST XA} {OA OB OB OA} 1.0}
    {latchp 1 {XB SB} SA 1.0}
    {logicp 1 {SAN VDDD} SA 1.0}
    {logicp 1 {VDDD SBN} SB 0.6}
    {logicp 2 {VDDD OUT VDDD} {SAN QB} 0.6}
    {logicp 3 {VDDD QB VDDD QB} {SBN OUT EN} 0.6}
    {logicp 1 {ENB VDDD} EN 0.6}
    {logicp 2 {VDDD CLKB VDDD} {CLK EN} 0.6}
}
# StrongARM and latch NMOS, then the bias mirror. MBNS and MTS come last, with room to their right.
set spec(N0) {
    {reset 1 {XA VSS} CLKB 0}
    {reset 1 {SA VSS} CLKB 0.6}
    {latchn 2 {SA VSS SB} {SB SA} 0.6}
    {reset 1 {VSS SB} CLKB 0.6}
    {reset 1 {VSS XB} CLKB 0.6}
    {inverter 1 {SAN VSS} SA 1.0}
    {inverter 1 {VSS SBN} SB 0.6}
    {logicn 2 {OUT out_1 VSS} {SAN QB} 0.6}
    {logicn 3 {QB qb_1 qb_2 VSS} {SBN OUT EN} 0.6}
    {inverter 1 {ENB VSS} EN 0.6}
    {inverter 2 {CLKB clkb_1 VSS} {CLK EN} 0.6}
    {mirror 2 {NB VSS PB} {NB NB} 1.0}
    {nbswitch 1 {NB VSS} ENB 1.0}
    {tailswitch 1 {TAIL VSS} ENB 1.0}
}
# Load stacks, one segment a slot: segments 1 and 2 of each stack on the upper row, 3 and 4 on
# the lower, placed ABBA over BAAB so both stacks share one centroid.
set spec(N1) {
    {loaddummy 1 {VSS VSS} VSS 0}
    {diode 1 {OA mla_1} OA 0.6}
    {diode 2 {OB mlb_1 mlb_2} {OB OB} 0.6}
    {diode 1 {mla_1 mla_2} OA 0.6}
    {loaddummy 1 {VSS VSS} VSS 0.6}
}
set spec(N2) {
    {loaddummy 1 {VSS VSS} VSS 0}
    {diode 1 {mlb_2 mlb_3} OB 0.6}
    {diode 2 {mla_2 mla_3 VSS} {OA OA} 0.6}
    {diode 1 {mlb_3 VSS} OB 0.6}
    {loaddummy 1 {VSS VSS} VSS 0.6}
}
set spec(N3) {
    {loaddummy 1 {VSS VSS} VSS 0}
    {cross 1 {OA mxa_1} OB 0.6}
    {cross 2 {OB mxb_1 mxb_2} {OA OA} 0.6}
    {cross 1 {mxa_1 mxa_2} OB 0.6}
    {loaddummy 1 {VSS VSS} VSS 0.6}
}
set spec(N4) {
    {loaddummy 1 {VSS VSS} VSS 0}
    {cross 1 {mxb_2 mxb_3} OA 0.6}
    {cross 2 {mxa_2 mxa_3 VSS} {OB OB} 0.6}
    {cross 1 {mxb_3 VSS} OA 0.6}
    {loaddummy 1 {VSS VSS} VSS 0.6}
}
set spec(N5) {
    {moscap 6 {VSS VSS VSS VSS VSS VSS VSS} {OA OB OB OA OA OB} 0}
}

# NETS
foreach r $rows {
    foreach entry $spec($r) {
        foreach net [concat [lindex $entry 2] [lindex $entry 3]] {incr pins($net)}
    }
}

# Channel i lies above row i, and the last one below the last row. A signal in more than one
# channel gets an m3 trunk left of the rows, and so does every port.
set above ""
set index 0
foreach r [concat $rows {{}}] {
    foreach net [concat [nets_of $above 2] [nets_of $r 3]] {
        lappend seen($net) $index
    }
    set above $r
    incr index
}
set trunks {}
foreach net [lsort [array names seen]] {
    if {$net in {VDDD VSS}} continue
    if {[llength [lsort -unique $seen($net)]] == 1 && $net ni $ports} continue
    lappend trunks $net
}
set trunks [by_place $trunks]

# DRAW
foreach r $rows {foreach entry $spec($r) {cell [lindex $entry 0] [lindex $entry 1]}}
load ibaref_comparator

# Trunks by group from the rows outwards, a VSS shield trunk between groups
set x -1.2
set shields {}
foreach net $trunks {
    if {[info exists previous] && [group $net] != [group $previous]} {
        lappend shields $x
        set x [expr {$x - 0.7}]
    }
    set tie($net) [list $x trunk]
    set previous $net
    set x [expr {$x - 0.7}]
}
set xouter [expr {$x - 0.6}]
set xnwell 0.3
set tie(VDDD) [list $xnwell ring]
set tie(VSS) [list $xouter ring]
foreach shield {SHIELD1 SHIELD2 SHIELD3} {set tie($shield) $tie(VSS)}

set ytop_nwell -0.6
set y [expr {$ytop_nwell - 0.6}]
set above ""
foreach r $rows {
    set y [expr {$y - [channel_height [tracks $above 2] [tracks $r 3] $gap($r)]}]
    set ytop($r) [expr {$y - [polygap [lindex $spec($r) 0 0]] - 0.215}]
    place_row $r $spec($r) $ytop($r)
    set y [expr {$ytop($r) - [row_depth $spec($r)]}]
    set above $r
}
set xrows [tcl::mathfunc::max {*}[lmap r $rows {set xend($r)}]]
set jumper_x [expr {$xrows + 3.73}]

set above ""
set y [expr {$ytop_nwell - 0.6}]
foreach r $rows {
    set middle($r) [channel $above $r $y $gap($r)]
    set y [expr {$ytop($r) - [row_depth $spec($r)]}]
    set above $r
}
channel $above "" $y
set ybottom [expr {$y - [channel_height [tracks $above 2] {} 0]}]
set xright [expr {max($xrows + 8.2, $jumper_x + 3.9)}]

# WELLS, RINGS AND TRUNKS
set ybottom_nwell [expr {$middle(N0) + 0.45}]
set xnwell_right [expr {[tcl::mathfunc::max {*}[lmap r {P0 P1 P2 P3} {set xend($r)}]] + 1.2}]
rect nwell [expr {$xnwell - 0.6}] [expr {$ybottom_nwell - 0.6}] [expr {$xnwell_right + 0.6}] [expr {$ytop_nwell + 0.6}]
ring nsd nsc $xnwell $ybottom_nwell $xnwell_right $ytop_nwell
foreach r {P1 P2 P3} {tap_row nsd nsc $xnwell $xnwell_right $middle($r)}
foreach r {N1 N2 N3 N4 N5} {tap_row psd psc $xouter $xright $middle($r)}
tap_row psd psc $xouter $xright [expr {$middle(N0) - 0.9}]
set ytop_outer [expr {$ytop_nwell + 1.8}]
set ybottom_outer [expr {$ybottom - 1.2}]
ring psd psc $xouter $ybottom_outer $xright $ytop_outer

# Guard ring: an n-tap ring in its own nwell on VDDD round the p-tap ring, to collect carriers
# before they reach the VDDA core.
set spacing 2.5
set xguard [expr {$xouter - $spacing}]
set xguard_right [expr {$xright + $spacing}]
set ytop_guard [expr {$ytop_outer + $spacing}]
set ybottom_guard [expr {$ybottom_outer - $spacing}]
set w 0.8
rect nwell [expr {$xguard - $w}] [expr {$ybottom_guard - $w}] [expr {$xguard_right + $w}] [expr {$ybottom_guard + $w}]
rect nwell [expr {$xguard - $w}] [expr {$ytop_guard - $w}] [expr {$xguard_right + $w}] [expr {$ytop_guard + $w}]
rect nwell [expr {$xguard - $w}] [expr {$ybottom_guard - $w}] [expr {$xguard + $w}] [expr {$ytop_guard + $w}]
rect nwell [expr {$xguard_right - $w}] [expr {$ybottom_guard - $w}] [expr {$xguard_right + $w}] [expr {$ytop_guard + $w}]
ring nsd nsc $xguard $ybottom_guard $xguard_right $ytop_guard
set yedge [expr {$ytop_guard + $w}]

# Guard ring to the inner nwell ring, on m2 through a row band where no track runs
set ystrap [expr {$ytop(P0) - [width pair] / 2.0}]
foreach x [list $xguard $xnwell] {
    rect m1 [expr {$x - 0.18}] [expr {$ystrap - 0.18}] [expr {$x + 0.18}] [expr {$ystrap + 0.18}]
    via1 $x $ystrap
}
rect m2 [expr {$xguard - 0.18}] [expr {$ystrap - 0.13}] [expr {$xnwell + 0.18}] [expr {$ystrap + 0.13}]

foreach net $trunks {
    set x [lindex $tie($net) 0]
    set y0 [tcl::mathfunc::min {*}$trunk_y($net)]
    set y1 [tcl::mathfunc::max {*}$trunk_y($net)]
    if {$net in $ports} {set y1 $yedge}
    rect m3 [expr {$x - 0.2}] [expr {$y0 - 0.3}] [expr {$x + 0.2}] [expr {$y1 + 0.3}]
}
set ytrunks [tcl::mathfunc::min {*}[concat {*}[lmap net $trunks {set trunk_y($net)}]]]
foreach x $shields {
    stack $x $ytop_outer
    rect m3 [expr {$x - 0.2}] [expr {$ytrunks - 0.3}] [expr {$x + 0.2}] [expr {$ytop_outer + 0.3}]
}
foreach {net x y} [list VDDD $xguard $ytop_guard VSS $xouter $ytop_outer] {
    stack $x $y
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$yedge + 0.3}]
    set tie($net) [list $x ring]
}

# LABELS
foreach net $ports {pin $net m3 [lindex $tie($net) 0] [expr {$yedge + 0.1}]}
foreach net $probes {pin $net m3 [lindex $tie($net) 0] [lindex $trunk_y($net) 0]}

# OUTPUT
select top cell
units microns
puts "ibaref_comparator size [box size] um"
file mkdir build/layout
gds write build/layout/ibaref_comparator.gds
quit -noprompt
