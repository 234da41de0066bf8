# SIZES
# Finger width and length in um. The mirror devices (MP4, MP5, MP6_*, MS), M1, M3, the kick
# capacitor MC and the arming capacitor CA are four fingers each, so W = 4 x finger for them; every
# other device is one finger. The start-up kinds need no matching: kick is MK (NG) at L=16 and
# kickx is MKX (X) at L=8; armcap (CA), discharge (MD), armdiode (MA) and armbleed (MB) arm and
# discharge KICK, each drawn alone at its own size.
# A resize must not raise the C/I of a slow node at ss, 0 C, 1.4 V above these sizes' own figures
# from the screening deck's estimate, in ms/V: PB 25.5, NG 6.8, NM 6.7, X 4.22 and VREF 0.50. Settling
# at ss_cold has only a quarter of its 2 ms to spare.
array set size {
    mirror    {pfet_01v8 4 8}
    kick      {pfet_01v8 0.42 16}
    kickx     {pfet_01v8 0.42 8}
    invp      {pfet_01v8 0.42 8}
    nvpair    {nfet_01v8 12 8}
    genhv     {nfet_g5v0d10v5 4 16}
    loadhv    {nfet_g5v0d10v5 12 20}
    unit      {nfet_01v8 0.5 20}
    bleed     {nfet_01v8 2 0.5}
    kickcap   {nfet_01v8 4 12}
    armcap    {pfet_01v8 4 8}
    discharge {nfet_01v8 4 0.5}
    armdiode  {nfet_01v8 1 1}
    armbleed  {nfet_01v8 1 0.5}
    switch    {nfet_01v8 1 0.5}
    invn      {nfet_01v8 0.42 1}
    pulldown  {nfet_01v8 0.42 8}
}

# Mirror array, four rows of five two-finger units. MP4 and MP5 sit cross-coupled about the
# centre, so their centroids and that of the MP6 copies coincide.
set mirror {
    {MP6 MP6 MP6 MP6 MP6}
    {MP6 MP4 MP6 MP5 MP6}
    {MP6 MP5 MP6 MP4 MP6}
    {MP6 MP6 MP6 MP6 MP6}
}
array set drain {MP4 PB MP5 NG MP6 X}

set track_pitch 0.5
set unit_pitch_x 41.2
set unit_pitch_y 1.28
set trunks {PB NG NM X KICK T5 TRIM5_N TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VREF ARM}
set ports {VDDA VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5_N VREF}

# HELPERS
source layout/devices.tcl

proc row_nets {pins} {lsort -unique [lmap p $pins {lindex $p 2}]}

# Horizontal m2 tracks, the column pins of the row above on the upper tracks and the gate pins of
# the row below on the lower ones. A track runs to its net's trunk or ring.
proc channel {above below ytop {gap 0}} {
    global down up tie track_pitch jumper_x
    set upper [expr {$above eq "" ? {} : [row_nets $down($above)]}]
    set lower [expr {$below eq "" ? {} : [row_nets $up($below)]}]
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
        set ty $track(${half},$net)
        if {$half eq "u"} {
            rect m1 [expr {$x - 0.13}] [expr {$ty - 0.18}] [expr {$x + 0.13}] $y0
        } else {
            rect m1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] [expr {$ty + 0.18}]
        }
        via1 $x $ty
        lappend xs(${half},$net) $x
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
    return [list [expr {$y + $track_pitch - 0.45}] $middle]
}

# LOAD ARRAY
# Slots are 3 columns by 35 rows of two-finger units (A: X to MID, B: MID to the output). Rows 0
# and 34 and the slots (0,1) and (2,33) are dummies tied to VSS. SEG0 sits on the centre slot and
# every other group takes slots in point-symmetric pairs, so each centroid falls on the centre.
proc load_slots {} {
    set groups {base 17 SEG1 1 SEG2 2 SEG3 4 SEG4 8 SEG5 16}
    set half {}
    for {set r 1} {$r <= 17} {incr r} {
        for {set c 0} {$c < 3} {incr c} {
            if {($r == 17 && $c > 0) || ($r == 1 && $c == 0)} continue
            lappend half [list [expr {hypot(($c - 1) * 32.0, ($r - 17) * 1.28)}] $c $r]
        }
    }
    set half [lsort -real -index 0 $half]
    foreach {group count} $groups {set taken($group) 0}
    set total [llength $half]
    set i 0
    foreach slot $half {
        incr i
        set best ""
        foreach {group count} $groups {
            set lag [expr {$count * double($i) / $total - $taken($group)}]
            if {$taken($group) < $count && ($best eq "" || $lag > $best_lag)} {
                set best $group
                set best_lag $lag
            }
        }
        incr taken($best)
        lassign $slot d c r
        set slots($c,$r) $best
        set slots([expr {2 - $c}],[expr {34 - $r}]) $best
    }
    set slots(1,17) SEG0
    return [array get slots]
}

# Rows 0 to 11 and 23 to 34 are split from the middle rows by a p-tap row each, so every
# diffusion lies within the latch-up distance of a tap.
proc load_row_y {ytop_row r} {
    set y [expr {$ytop_row - (34 - $r) * $::unit_pitch_y}]
    if {$r <= 22} {set y [expr {$y - 1.3}]}
    if {$r <= 11} {set y [expr {$y - 1.3}]}
    return $y
}

proc load_array {x0 ytop xleft xright} {
    global up unit_pitch_x unit_pitch_y
    array set slots [load_slots]
    set groups {base SEG0 SEG1 SEG2 SEG3 SEG4 SEG5}
    set ytop_row [expr {$ytop - 1.06}]
    for {set c 0} {$c < 3} {incr c} {
        set xc [expr {$x0 + 20.435 + $c * $unit_pitch_x}]
        set rows {}
        for {set r 0} {$r < 35} {incr r} {
            set yd [load_row_y $ytop_row $r]
            box values [um $xc] [um [expr {$yd + 0.155}]] [um $xc] [um [expr {$yd + 0.155}]]
            getcell [cell unit 2] child 0 0
            # Gate strips of both fingers joined over the MID column
            rect m1 [expr {$xc - 0.2}] [expr {$yd + 0.41}] [expr {$xc + 0.2}] [expr {$yd + 0.64}]
            if {![info exists slots($c,$r)]} {
                set left [expr {$xc - 20.405}]
                set right [expr {$xc + 20.405}]
                if {$r == 0 || $r == 34 || $c == 0} {set left $xleft}
                if {$r == 0 || $r == 34 || $c == 2} {set right $xright}
                rect m1 $left [expr {$yd - 0.25}] $right [expr {$yd + 0.25}]
                rect m1 [expr {$xc - 20.405}] [expr {$yd - 0.25}] [expr {$xc - 20.1}] [expr {$yd + 0.64}]
                continue
            }
            lappend rows $yd
            set k [lsearch $groups $slots($c,$r)]
            set mid [expr {$k == 0 ? "MIDB" : "MID[expr {$k - 1}]"}]
            set out [expr {$k == 0 ? "VREF" : "SEG[expr {$k - 1}]"}]
            set xmid [expr {$xc - 1.0 - 0.44 * $k}]
            set xout [expr {$xc + 19.4 - 0.44 * $k}]
            rect m1 [expr {$xmid - 0.18}] [expr {$yd - 0.13}] [expr {$xc + 0.115}] [expr {$yd + 0.13}]
            rect m1 [expr {$xout - 0.18}] [expr {$yd - 0.13}] [expr {$xc + 20.405}] [expr {$yd + 0.13}]
            via1 $xmid $yd
            via1 $xout $yd
            foreach net [list $mid $out] x [list $xmid $xout] {
                if {![info exists low($c,$net)] || $yd < $low($c,$net)} {set low($c,$net) $yd}
                set at($c,$net) $x
            }
        }
        # X: drain column strip that also takes every A gate strip, then out on m2
        set ylow [tcl::mathfunc::min {*}$rows]
        set yhigh [tcl::mathfunc::max {*}$rows]
        rect m1 [expr {$xc - 20.405}] [expr {$ylow - 0.25}] [expr {$xc - 20.1}] [expr {$yhigh + 0.64}]
        via1 [expr {$xc - 20.25}] $yhigh
        set low($c,X) $yhigh
        set at($c,X) [expr {$xc - 20.25}]
    }
    foreach key [array names at] {
        lassign [split $key ,] c net
        set x $at($key)
        rect m2 [expr {$x - 0.13}] [expr {$low($key) - 0.18}] [expr {$x + 0.13}] [expr {$ytop + 0.18}]
        via1 $x $ytop
        lappend up(load) [list $x [expr {$ytop - 0.18}] $net]
    }
    foreach r {11 22} {
        set y [expr {([load_row_y $ytop_row $r] + [load_row_y $ytop_row [expr {$r + 1}]]) / 2.0 + 0.025}]
        tap_row psd psc $xleft $xright $y
    }
    return [load_row_y $ytop_row 0]
}

# ROWS
proc mirror_row {r} {
    global mirror drain
    set columns {VDDA VDDA}
    foreach name [lindex $mirror $r] {lappend columns $drain($name) VDDA}
    lappend columns VDDA
    set gates [list VDDA {*}[lrepeat 10 PB] VDDA]
    # Dummy fingers at both ends, every terminal on VDDA
    set spec [list [list mirror 12 $columns $gates 0]]
    # MS beside the array, outside the dummies, half in each middle row
    if {$r == 1 || $r == 2} {lappend spec {mirror 2 {VDDA KICK VDDA} {PB PB} 1.0}}
    return $spec
}

set rows {P0 P1 P2 P3 PS N1 N2}
# Room between the halves of the channel above each row: n-taps in the nwell, the nwell ring
# above N1, p-taps above N2 and the load array
array set gap {P0 0 P1 1.2 P2 1.2 P3 1.2 PS 1.2 N1 3.4 N2 1.4 load 1.4}
set spec(P0) [mirror_row 0]
set spec(P1) [mirror_row 1]
set spec(P2) [mirror_row 2]
set spec(P3) [mirror_row 3]
# CA beside the kick devices in the nwell, gate on ARM and every other terminal on VDDA: a
# capacitor, start-up only, no matching needed.
set spec(PS) {
    {kick 1 {NG VDDA} KICK 1.0}
    {kickx 1 {X VDDA} KICK 1.0}
    {armcap 4 {VDDA VDDA VDDA VDDA VDDA} {ARM ARM ARM ARM} 1.0}
    {invp 1 {T5 VDDA} TRIM5_N 1.0}
}
# M1 and M3 interdigitated ABBA. M2 and M8 side by side, same orientation, in one HVI region.
set spec(N1) {
    {nvpair 2 {VSS PB VSS} {NM NM} 0}
    {nvpair 2 {NM NG NM} {NG NG} 0.6}
    {nvpair 2 {NM NG NM} {NG NG} 0.6}
    {nvpair 2 {VSS PB VSS} {NM NM} 0.6}
    {genhv 1 {NM VSS} NG 3.0}
    {loadhv 1 {VREF VSS} X 0.8}
}
# MD, MA and MB after the kick capacitor MC: start-up only, no matching needed.
set spec(N2) {
    {pulldown 1 {TRIM0 VSS} NM 0}
    {pulldown 1 {TRIM1 VSS} NM 0.8}
    {pulldown 1 {TRIM2 VSS} NM 0.8}
    {pulldown 1 {TRIM3 VSS} NM 0.8}
    {pulldown 1 {TRIM4 VSS} NM 0.8}
    {pulldown 1 {TRIM5_N VSS} NM 0.8}
    {invn 1 {T5 VSS} TRIM5_N 0.8}
    {switch 1 {SEG0 VREF} TRIM0 0.8}
    {switch 1 {SEG1 VREF} TRIM1 0.8}
    {switch 1 {SEG2 VREF} TRIM2 0.8}
    {switch 1 {SEG3 VREF} TRIM3 0.8}
    {switch 1 {SEG4 VREF} TRIM4 0.8}
    {switch 1 {SEG5 VREF} T5 0.8}
    {bleed 1 {KICK VSS} VSS 0.8}
    {kickcap 4 {VSS VSS VSS VSS VSS} {KICK KICK KICK KICK} 0.8}
    {discharge 1 {KICK VSS} ARM 0.8}
    {armdiode 1 {ARM VSS} ARM 0.8}
    {armbleed 1 {ARM VSS} VSS 0.8}
}

# DRAW
foreach r $rows {foreach entry $spec($r) {cell [lindex $entry 0] [lindex $entry 1]}}
cell unit 2
load ibaref_core

set xtrunk0 -1.2
set i 0
foreach net $trunks {set tie($net) [list [expr {$xtrunk0 - 0.7 * $i}] trunk]; incr i}
set xouter [expr {$xtrunk0 - 0.7 * $i - 0.6}]
set xnwell 0.3
set tie(VDDA) [list $xnwell ring]
set tie(VSS) [list $xouter ring]

# Nets on each side of every channel, from the row table
proc nets_of {spec index} {
    set nets {}
    foreach entry $spec {lappend nets {*}[lindex $entry $index]}
    lsort -unique $nets
}

# Rows from the top down: channel above each row, then the row
set ytop_nwell -0.6
set y [expr {$ytop_nwell - 0.6}]
set above ""
foreach r $rows {
    set upper [expr {$above eq "" ? {} : [nets_of $spec($above) 2]}]
    set y [expr {$y - [channel_height $upper [nets_of $spec($r) 3] $gap($r)]}]
    set ytop($r) [expr {$y - [polygap [lindex $spec($r) 0 0]] - 0.215}]
    place_row $r $spec($r) $ytop($r)
    set y [expr {$ytop($r) - [row_depth $spec($r)]}]
    set above $r
}
# The m1 jumpers and the right side of the p-tap ring keep their distance from the widest row.
set xrows [tcl::mathfunc::max {*}[lmap r $rows {set xend($r)}]]
set jumper_x [expr {$xrows + 3.73}]
set xright [expr {$jumper_x + 4.5}]

set above ""
set y [expr {$ytop_nwell - 0.6}]
foreach r $rows {
    lassign [channel $above $r $y $gap($r)] bottom middle($r)
    set y [expr {$ytop($r) - [row_depth $spec($r)]}]
    set above $r
}

# Load array below the last row, its tracks leaving at the top into the last channel
set upper [nets_of $spec(N2) 2]
set lower {X VREF SEG0 SEG1 SEG2 SEG3 SEG4 SEG5 MIDB MID0 MID1 MID2 MID3 MID4 MID5}
set yload [expr {$y - [channel_height $upper $lower $gap(load)]}]
set ybottom [load_array 1.5 $yload $xouter $xright]
lassign [channel N2 load $y $gap(load)] bottom middle(load)
set ybottom_nwell [expr {$middle(N1) + 0.45}]

# WELLS, RINGS AND TRUNKS
set xnwell_right [expr {1.5 + 2 * [halfwidth mirror 12] + 1.0 + 2 * [halfwidth mirror 2] + 1.2}]
rect nwell [expr {$xnwell - 0.6}] [expr {$ybottom_nwell - 0.6}] [expr {$xnwell_right + 0.6}] [expr {$ytop_nwell + 0.6}]
ring nsd nsc $xnwell $ybottom_nwell $xnwell_right $ytop_nwell
foreach r {P1 P2 P3 PS} {tap_row nsd nsc $xnwell $xnwell_right $middle($r)}
foreach r {N2 load} {tap_row psd psc $xouter $xright $middle($r)}
tap_row psd psc $xouter $xright [expr {$middle(N1) - 0.9}]
set ytop_outer [expr {$ytop_nwell + 1.8}]
set ybottom_outer [expr {$ybottom - 1.2}]
ring psd psc $xouter $ybottom_outer $xright $ytop_outer

foreach net $trunks {
    set x [lindex $tie($net) 0]
    set y0 [tcl::mathfunc::min {*}$trunk_y($net)]
    set y1 [tcl::mathfunc::max {*}$trunk_y($net)]
    rect m3 [expr {$x - 0.2}] [expr {$y0 - 0.3}] [expr {$x + 0.2}] [expr {$y1 + 0.3}]
}

# LABELS
foreach net {PB NG NM X TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5_N VREF} {
    pin $net m3 [lindex $tie($net) 0] [lindex $trunk_y($net) 0]
}
pin VDDA m1 $xnwell [expr {($ytop_nwell + $ybottom_nwell) / 2.0}]
pin VSS m1 $xouter [expr {($ytop_outer + $ybottom_outer) / 2.0}]

# OUTPUT
select top cell
units microns
puts "ibaref_core size [box size] um"
file mkdir build/layout
gds write build/layout/ibaref_core.gds
quit -noprompt
