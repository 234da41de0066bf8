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
# Handover of the pair's gate, each on its own entry so it can be resized alone
set size(vrefswitch) {nfet_01v8 0.42 0.15}   ;# MSI
set size(parkswitch) {nfet_01v8 0.42 0.15}   ;# MSK
set size(ramp)       {pfet_01v8 0.5 20}      ;# MDC1..16, four fingers a row
set size(rampcap)    {nfet_01v8 10 15}       ;# MDN1..8, four fingers a row
set size(rampreset)  {nfet_01v8 0.42 0.5}    ;# MDR
set size(parkn)      {nfet_01v8 2 0.5}       ;# MKN and MKG, sharing VSS in one diffusion
set size(parkp)      {pfet_01v8 0.42 8}      ;# MKP
set size(parkhold)   {nfet_01v8 0.42 0.5}    ;# MKF
set size(norp)       {pfet_01v8 0.42 1}      ;# MHP1, MHP2 in one diffusion
set size(norn)       {nfet_01v8 1 0.5}       ;# MHN2
set size(gaten)      {nfet_01v8 0.42 0.5}    ;# MGTN and MGD, sharing GSI in one diffusion
set size(gatep)      {pfet_01v8 0.84 0.5}    ;# MGTP
set size(handn)      {nfet_01v8 0.42 0.5}    ;# MHN1, MHIN, MGN1, MGN2, MBIN
set size(handp)      {pfet_01v8 0.84 0.5}    ;# MHIP, MGP1, MGP2, MBIP

set track_pitch 0.5
set ports {VDDD VSS INP INN CLK EN OUT}
set probes {OA OB TAIL SA SB GP DLY PARK}

# HELPERS
source layout/devices.tcl

# From a ring's m1 up to m3
proc stack {x y} {
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    via1 $x $y
    via2 $x $y
}

# A port is routed to its stub even where it has one pin (INP, at MSI alone).
proc routed {net} {expr {$::pins($net) > 1 || $net in $::ports}}

proc flipped {row} {expr {$row in $::flipped}}

# Nets of one side of a row that need a track, for the pins it routes down or up: a net with a
# single pin (the inner node of a stack drawn in one diffusion) is left alone.
proc nets_of {row side} {
    if {$row eq ""} {return {}}
    set index [expr {($side eq "down") == ![flipped $row] ? 2 : 3}]
    set nets {}
    foreach entry $::spec($row) {
        foreach net [lindex $entry $index] {if {[routed $net]} {lappend nets $net}}
    }
    lsort -unique $nets
}

# Nets fall in four groups: the input side (INP, INN, GP, TAIL and the bias PB, NB), the
# preamplifier outputs with their stack nodes, the StrongARM nodes, and the logic. A strobe edge
# coupled into TAIL moves INP through the pair's large gate capacitance, a common-mode step of OA
# and OB does the same, and uneven coupling into SA and SB is an offset of the StrongARM. So each
# group is kept apart from the next by a supply track in the channels and by a VSS trunk among the
# trunks, and the A and B nets of a group are ordered as mirror images.
proc group {net} {
    if {$net in {INP INN GP TAIL PB NB}} {return 0}
    if {$net in {OA OB} || [string match {m[lx][ab]_*} $net]} {return 1}
    if {$net in {XA SA SB XB}} {return 2}
    return 3
}

# Place inside a group: the nets of the list in its order, after the nets it leaves out, which
# keep their alphabetical order. GP takes the place INP had before the handover, and the nets of
# the handover come after the logic that was there before them, so the preamplifier and the
# StrongARM keep the neighbours they were balanced with.
proc place {net} {
    set order {
        INN GP INP NB PB TAIL
        mla_1 mla_2 mxa_1 mxa_2 OA OB mlb_2 mlb_3 mxb_2 mxb_3 XA SA SB XB
        BEN BENB DLY GSI HND HNDB PARK
    }
    list [group $net] [lsearch $order $net] $net
}

proc by_place {nets} {
    lmap entry [lsort -index 0 -integer [lsort -index 1 -integer [lmap net $nets {place $net}]]] {
        lindex $entry 2
    }
}

# Tracks of one half of a channel, ordered from the row outwards, with supply tracks as shields.
# A shield with no pins of its own is a VSS track named SHIELD1 to SHIELD4. A row in shielded also
# gets one on the middle side of the half below it.
proc tracks {row side} {
    set supplies {}
    set groups {{} {} {} {}}
    foreach net [by_place [nets_of $row $side]] {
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
    if {$side eq "down" && $row in $::shielded} {lappend order SHIELD$spare}
    expr {$side eq "down" ? $order : [lreverse $order]}
}

# Tracks of the lower half. In a channel with no gap between its halves, a net on both takes the
# track of the upper half alone, since two tracks of one net a pitch apart would crowd their vias.
proc lower_tracks {above below gap} {
    set lower [tracks $below up]
    if {$gap > 0} {return $lower}
    set upper [tracks $above down]
    lmap net $lower {expr {$net in $upper ? [continue] : $net}}
}

# Horizontal m2 tracks, the column pins of the row above on the upper tracks and the gate pins of
# the row below on the lower ones. A track runs to its net's trunk or ring.
proc channel {above below ytop {gap 0}} {
    global down up tie track_pitch jumper_x
    set upper [tracks $above down]
    set lower [lower_tracks $above $below $gap]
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
        if {![info exists track(${half},$net)]} {set half u}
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
            set x1 [expr {max($x1, $tx)}]
            if {$kind eq "ring"} {
                rect m1 [expr {$tx - 0.18}] [expr {$ty - 0.18}] [expr {$tx + 0.18}] [expr {$ty + 0.18}]
                via1 $tx $ty
            } elseif {$kind eq "link"} {
                via1 $tx $ty
                lappend ::link_y($net) $ty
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
# MSI and MSK sit in an NMOS row above the nwell, flipped so that their columns reach INP, GP and
# INN in the top channel and their gates GSI and PARK in the one below: INP then stays above every
# channel that carries logic. PMOS rows sit in one nwell under VDDD, NMOS rows below it. The ramp
# stack takes four PMOS rows between the bias row and the StrongARM. R1 and R3 are flipped, so
# that PB runs only in the two channels of the stack's gates, never across a channel from the
# logic. The ramp capacitors take two NMOS rows between the StrongARM and the loads. Room between
# the halves of the channel above a row holds a tap row, above P0 the top of the nwell ring, and
# above N0 its bottom and a tap row.
set rows {NT P0 P1 P2 R1 R2 R3 R4 P3 N0 C1 C2 N1 N2 N3 N4 N5}
set flipped {NT R1 R3}
array set gap {
    NT 0 P0 1.4 P1 1.2 P2 1.2 R1 1.2 R2 0 R3 1.2 R4 0 P3 1.2
    N0 3.4 C1 1.4 C2 1.4 N1 1.4 N2 1.4 N3 1.4 N4 1.4 N5 1.4
}
set prows {P0 P1 P2 R1 R2 R3 R4 P3}
# The gates of R4 are 80 um of PB poly just above the channel of the StrongARM's and the logic's
# gates, and coupled a decision into PB and so into TAIL and GP. A VSS track the row's length lies
# between them.
set shielded {R4}

# MSI on INP at the left, next to the trunks, then MSK
set spec(NT) {
    {vrefswitch 1 {INP GP} GSI 0}
    {parkswitch 1 {GP INN} PARK 0.6}
}
# Input pair quad, four-finger units ABBA over BAAB, dummies at both ends on VDDD
set spec(P0) {
    {pair 1 {VDDD VDDD} VDDD 0}
    {pair 16 {TAIL OA TAIL OA TAIL OB TAIL OB TAIL OB TAIL OB TAIL OA TAIL OA TAIL}
        {GP GP GP GP INN INN INN INN INN INN INN INN GP GP GP GP} 0.6}
    {pair 1 {VDDD VDDD} VDDD 0.6}
}
set spec(P1) {
    {pair 1 {VDDD VDDD} VDDD 0}
    {pair 16 {TAIL OB TAIL OB TAIL OA TAIL OA TAIL OA TAIL OA TAIL OB TAIL OB TAIL}
        {INN INN INN INN GP GP GP GP GP GP GP GP INN INN INN INN} 0.6}
    {pair 1 {VDDD VDDD} VDDD 0.6}
}
# MBP first, then the four MT fingers. The enable devices come last, with room to their right.
set spec(P2) {
    {tail 5 {PB VDDD TAIL VDDD TAIL VDDD} {PB PB PB PB PB} 0}
    {pbswitch 1 {PB VDDD} BEN 1.0}
    {reference 2 {NB mbr_1 VDDD} {BENB BENB} 1.0}
}
# Ramp stack MDC16 (VDDD) down to MDC1 (DLY), four fingers a row. R2 and R3 share the channel of
# their columns and join at its left end. R1 and R2, and R3 and R4, join through m1 links right of
# the rows. DLY leaves at the left end of R4, above the logic of P3.
set spec(R1) {{ramp 4 {VDDD mdc_15 mdc_14 mdc_13 mdc_12} {PB PB PB PB} 0}}
set spec(R2) {{ramp 4 {mdc_8 mdc_9 mdc_10 mdc_11 mdc_12} {PB PB PB PB} 0}}
set spec(R3) {{ramp 4 {mdc_8 mdc_7 mdc_6 mdc_5 mdc_4} {PB PB PB PB} 0}}
set spec(R4) {{ramp 4 {DLY mdc_1 mdc_2 mdc_3 mdc_4} {PB PB PB PB} 0}}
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
    {parkp 1 {VDDD PARK} DLY 1.0}
    {norp 2 {VDDD hnd_1 HND} {ENB PARK} 0.6}
    {handp 1 {HNDB VDDD} HND 0.6}
    {gatep 1 {DLY GSI} HNDB 0.6}
    {handp 2 {VDDD BEN VDDD} {ENB PARK} 0.6}
    {handp 1 {BENB VDDD} BEN 0.6}
}
# StrongARM and latch NMOS, then the bias mirror, MBNS and MTS, then the handover logic: MDR, the
# PARK inverter and its hold, the NOR for HND and its inverter, MGTN and MGD on GSI, the NAND for
# BEN and its inverter.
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
    {nbswitch 1 {NB VSS} BENB 1.0}
    {tailswitch 1 {TAIL VSS} BENB 1.0}
    {rampreset 1 {DLY VSS} ENB 1.0}
    {parkn 2 {PARK VSS mkf_1} {DLY DLY} 0.6}
    {parkhold 1 {mkf_1 PARK} HND 0.6}
    {norn 1 {VSS HND} PARK 0.6}
    {handn 1 {HND VSS} ENB 0.6}
    {handn 1 {VSS HNDB} HND 0.6}
    {gaten 2 {DLY GSI VSS} {HND HNDB} 0.6}
    {handn 2 {BEN ben_1 VSS} {ENB PARK} 0.6}
    {handn 1 {BENB VSS} BEN 0.6}
}
# Ramp capacitors MDN1..8, outside the matched rows below
set spec(C1) {{rampcap 4 {VSS VSS VSS VSS VSS} {DLY DLY DLY DLY} 0}}
set spec(C2) {{rampcap 4 {VSS VSS VSS VSS VSS} {DLY DLY DLY DLY} 0}}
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
# channel gets an m3 trunk left of the rows, and so does every port. The joints of the ramp stack
# are m1 links beside the stack rows instead.
set above ""
set index 0
foreach r [concat $rows {{}}] {
    foreach net [concat [nets_of $above down] [nets_of $r up]] {
        lappend seen($net) $index
    }
    set above $r
    incr index
}
set links {mdc_4 mdc_8 mdc_12}
set trunks {}
foreach net [lsort [array names seen]] {
    if {$net in {VDDD VSS} || $net in $links} continue
    if {[llength [lsort -unique $seen($net)]] == 1 && $net ni $ports} continue
    lappend trunks $net
}
set trunks [by_place $trunks]

# DRAW
foreach r $rows {foreach entry $spec($r) {cell [lindex $entry 0] [lindex $entry 1] [flipped $r]}}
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
foreach shield {SHIELD1 SHIELD2 SHIELD3 SHIELD4} {set tie($shield) $tie(VSS)}

# A row's gate contacts take the room between its diffusion and the channel on their side.
proc row_top {r y} {
    set margin [expr {[flipped $r] ? 0 : [polygap [lindex $::spec($r) 0 0]]}]
    expr {$y - $margin - 0.215}
}

proc row_bottom {r} {
    set margin [expr {[flipped $r] ? [polygap [lindex $::spec($r) 0 0]] + 0.215 : 0}]
    expr {$::ytop($r) - [row_depth $::spec($r)] - $margin}
}

set ytop_outer 1.2
set y [expr {$ytop_outer - 0.6}]
set above ""
foreach r $rows {
    set lower [lower_tracks $above $r $gap($r)]
    set y [expr {$y - [channel_height [tracks $above down] $lower $gap($r)]}]
    set ytop($r) [row_top $r $y]
    place_row $r $spec($r) $ytop($r) [flipped $r]
    set y [row_bottom $r]
    set above $r
}
set xrows [tcl::mathfunc::max {*}[lmap r $rows {set xend($r)}]]
set jumper_x [expr {$xrows + 3.73}]
set xramp [tcl::mathfunc::max {*}[lmap r {R1 R2 R3 R4} {set xend($r)}]]
set tie(mdc_8) {0.95 link}
set tie(mdc_4) [list [expr {$xramp + 0.5}] link]
set tie(mdc_12) $tie(mdc_4)

set above ""
set y [expr {$ytop_outer - 0.6}]
foreach r $rows {
    set middle($r) [channel $above $r $y $gap($r)]
    set y [row_bottom $r]
    set above $r
}
channel $above "" $y
set ybottom [expr {$y - [channel_height [tracks $above down] {} 0]}]
foreach net $links {
    set x [lindex $tie($net) 0]
    set y0 [tcl::mathfunc::min {*}$link_y($net)]
    set y1 [tcl::mathfunc::max {*}$link_y($net)]
    rect m1 [expr {$x - 0.13}] [expr {$y0 - 0.18}] [expr {$x + 0.13}] [expr {$y1 + 0.18}]
}
# The p-tap ring clears the widest row, or the jumpers where there are any
set xright [expr {$jumper_x > $xrows + 3.73 ? $jumper_x + 3.9 : $xrows + 2.0}]

# WELLS, RINGS AND TRUNKS
set ytop_nwell $middle(P0)
set ybottom_nwell [expr {$middle(N0) + 0.45}]
set xnwell_right [expr {[tcl::mathfunc::max {*}[lmap r $prows {set xend($r)}]] + 1.2}]
rect nwell [expr {$xnwell - 0.6}] [expr {$ybottom_nwell - 0.6}] [expr {$xnwell_right + 0.6}] [expr {$ytop_nwell + 0.6}]
ring nsd nsc $xnwell $ybottom_nwell $xnwell_right $ytop_nwell
foreach r {P1 P2 R1 R3 P3} {tap_row nsd nsc $xnwell $xnwell_right $middle($r)}
foreach r {C1 C2 N1 N2 N3 N4 N5} {tap_row psd psc $xouter $xright $middle($r)}
tap_row psd psc $xouter $xright [expr {$middle(N0) - 0.9}]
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
