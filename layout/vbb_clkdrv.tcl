# SIZES
# Gate widths, see the schematic for the reason of each
set n  sky130_fd_pr__nfet_01v8
set hv sky130_fd_pr__nfet_g5v0d10v5
set replica_w    1.5    ;# nfet_g5v0d10v5
set replica_c    2      ;# cap_mim_m3_1, the generator's smallest unit

# CELLS
# Each slab is a row of NMOS below its channel and a row of PMOS above it
# (mirrored in the middle slab). A cell is a run of diffusion nodes and gates,
# {node NMOS-net PMOS-net} and {gate net NMOS-name wn PMOS-name wp}, with
# the gate's poly running across the channel. Neighbouring cells share their
# end node where both rows agree and stand apart otherwise.
proc inv {gate out nname wn pname wp {flip 0}} {
    set cell [list [list node $out $out] [list gate $gate $nname $wn $pname $wp] {node vss vdd}]
    expr {$flip ? [lreverse $cell] : $cell}
}
proc nand {a b out mid names wn wp {flip 0}} {
    lassign $names na nb pa pb
    set cell [list [list node $out $out] [list gate $a $na $wn $pa $wp] [list node $mid vdd] \
        [list gate $b $nb $wn $pb $wp] [list node vss $out]]
    expr {$flip ? [lreverse $cell] : $cell}
}

set slab_bottom [list \
    [inv a2 p1 xna3 4 xpa3 6] \
    [inv a1 a2 xna2 0.6 xpa2 2 1] \
    [inv q1m q1 xnq1d 0.84 xpq1d 2.5] \
    [inv q1n q1m xnq1c 0.42 xpq1c 1 1] \
    [inv p1 p1lo xns1 1 xps1 0.42] \
    [inv p2 p2lo xns2 1 xps2 0.42 1] \
    [inv q2n q2m xnq2c 0.42 xpq2c 1] \
    [inv q2m q2 xnq2d 0.84 xpq2d 2.5 1] \
    [inv b1 b2 xnb2 0.6 xpb2 2] \
    [inv b2 p2 xnb3 4 xpb3 6 1] \
]
set slab_middle [list \
    [inv pd a1 xna1 0.42 xpa1 0.8] \
    [nand pck pd q1n nq1 {xnq1a xnq1b xpq1a xpq1b} 0.84 1 1] \
    [nand pb p2lo ia nia {xnia1 xnia2 xpia1 xpia2} 0.84 1] \
    [nand pck p1lo ib nib {xnib1 xnib2 xpib1 xpib2} 0.84 1 1] \
    [nand pb pdb q2n nq2 {xnq2a xnq2b xpq2a xpq2b} 0.84 1] \
    [inv pdb b1 xnb1 0.42 xpb1 0.8 1] \
]
set slab_top [list \
    {{mim ra}} \
    {{replica ra pck xmra xmrap 0}} \
    [nand ra pdb pd nl1 {xnl1a xnl1b xpl1a xpl1b} 0.42 0.84 1] \
    [inv pck pb xn0 0.42 xp0 1] \
    [nand rb pd pdb nl2 {xnl2a xnl2b xpl2a xpl2b} 0.42 0.84] \
    {{replica rb pb xmrb xmrbp 1}} \
    {{mim rb}} \
]
set slabs [list $slab_bottom $slab_middle $slab_top]
set mirrored {0 1 0}

# Outputs leave through the bottom edge, PCK through the top edge
set left_pins  {p1 q1 ia}
set right_pins {ib q2 p2}
set port_name  {pck PCK ia IA ib IB p1 P1 p2 P2 q1 Q1 q2 Q2}
set port_index {pck 1 ia 2 ib 3 p1 4 p2 5 q1 6 q2 7}
set inner_nodes {nq1 nq2 nia nib nl1 nl2}   ;# labelled on metal 1 at their node

# Nets that join slabs, in the order their metal 4 lines are placed
set risers {pck pb pd pdb p1lo p2lo a1 b1 q1n q2n ia ib}

# PITCHES AND KIT SPACINGS
set half_pitch   0.45   ;# node to gate; keeps metal 2 lines of neighbours apart
set break_gap    0.75   ;# node to node across a diffusion break
set diff_end     0.16   ;# diffusion beyond the last contact's centre
set endcap       0.13
set tap_keep     0.2    ;# poly end to tap
set track_pitch  0.9
set track_space  0.9
set first_track  1.0    ;# row edge to the nearest track
set riser_pitch  1.0
set hv_slot      5.4    ;# thick replica and its PMOS, 1 um clear of thin diffusion
set mim_keep     1.42   ;# via2 or via3 to a MIM (capm.11)
set mim_margin   0.6
set nwell_keep   1.0    ;# n-well to the substrate ring
set ring_w       0.5

# HELPERS
source [file join [file dirname [info script]] draw.tcl]

drc off
snap internal
cellname rename (UNNAMED) vbb_clkdrv

proc vline {x y1 y2} {
    rect m2 [expr {$x - 0.1}] [expr {min($y1, $y2)}] [expr {$x + 0.1}] [expr {max($y1, $y2)}]
}

# Metal 1 to metal 2 along a strip of height h centred at x y
proc drop {x y {h 0.38}} {
    set half [expr {max(0.19, $h / 2.0)}]
    rect m1 [expr {$x - 0.16}] [expr {$y - $half}] [expr {$x + 0.16}] [expr {$y + $half}]
    rect m2 [expr {$x - 0.15}] [expr {$y - $half - 0.1}] [expr {$x + 0.15}] [expr {$y + $half + 0.1}]
    set count [expr {int(($half - 0.19) / 0.5) + 1}]
    set y0 [expr {$y - ($count - 1) * 0.25}]
    for {set i 0} {$i < $count} {incr i} {
        set yc [expr {$y0 + $i * 0.5}]
        rect via1 [expr {$x - 0.13}] [expr {$yc - 0.13}] [expr {$x + 0.13}] [expr {$yc + 0.13}]
    }
}

# Tap strip with contacts every 0.5 um, on a metal 1 rail
# Via stack onto a metal 3 track, metal 2 drawn long for the via2 enclosure
proc land {x y from} {
    stack $x $y $from 3
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.25}] [expr {$x + 0.2}] [expr {$y + 0.25}]
}

proc tap_strip {diff contact x1 x2 y} {
    rect $diff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect li [expr {$x1 + 0.09}] [expr {$y - 0.165}] [expr {$x2 - 0.09}] [expr {$y + 0.165}]
    for {set x [expr {$x1 + 0.25}]} {$x < $x2 - 0.24} {set x [expr {$x + 0.5}]} {
        rect $contact [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
}

# Generator geometry of the thick replica, from its centre
proc hv_geometry {w l} {
    dict create sd [expr {$l / 2.0 + 0.145}] strip [expr {$l / 2.0 + 0.03}] \
        ring [expr {$l / 2.0 + 0.815}] line [expr {$l / 2.0 + 1.25}] \
        ring_y [expr {$w / 2.0 + 1.05}] gate_y [expr {$w / 2.0 + 0.275}] pad 0.23
}

proc widen {spans net x} {
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] a b
        dict set spans $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        dict set spans $net [list $x $x]
    }
    return $spans
}

proc clashes {items net x lo hi} {
    global riser_pitch
    foreach item $items {
        lassign $item other x1 x2 a b
        if {$other eq $net || $hi < $a || $lo > $b} continue
        if {$x + $riser_pitch - 0.3 > $x1 && $x - $riser_pitch + 0.3 < $x2} {return 1}
    }
    return 0
}

proc is_supply {net} {expr {$net in {vss vdd -}}}

# PLAN
# Slots along each slab: nodes and gates with their x, replicas and MIMs
set x_start [expr {$ring_w + $nwell_keep + 0.8}]
set mim_m3  [expr {$replica_c + 1.86}]
set mim_h   [expr {$replica_c + 0.4}]
set hv_g    [hv_geometry $replica_w 0.5]
set slab_count [llength $slabs]

set slab_slots {}
set slab_spans {}
set slab_wmax {}
set mims {}
set x_end 0
for {set s 0} {$s < $slab_count} {incr s} {
    set x $x_start
    set slots {}
    set spans {}
    set last {}
    set wn 0.42; set wp 0.42
    foreach cell [lindex $slabs $s] {
        set first [lindex $cell 0]
        switch [lindex $first 0] {
            mim {
                set net [lindex $first 1]
                if {$last ne ""} {set x [expr {$x + 0.8}]}
                set mx [expr {$x + $mim_margin}]
                dict set mims $net [list $s $mx]
                set spans [widen $spans $net [expr {$mx + 0.2 + $replica_c / 2.0}]]
                set x [expr {$mx + $mim_m3 + $mim_margin}]
                set last {}
                continue
            }
            replica {
                lassign $first - net gate nname pname flip
                if {$last ne ""} {set x [expr {$x + $break_gap}]}
                set xg [expr {$x + ($flip ? 1.0 : 1.7)}]
                set c [expr {$x + 2.7}]
                set left  [expr {$flip ? $net : "vdd"}]
                set right [expr {$flip ? "vdd" : $net}]
                lappend slots [list node - $left [expr {$xg - $half_pitch}]]
                lappend slots [list gate $gate - 0 $pname 0.42 $xg]
                lappend slots [list node - $right [expr {$xg + $half_pitch}]]
                lappend slots [list replica $net $gate $nname $c]
                foreach item [list [list $net [expr {$xg + ($flip ? -1 : 1) * $half_pitch}]] [list $gate $xg] \
                        [list $net [expr {$c + [dict get $hv_g sd]}]] [list $gate [expr {$c + [dict get $hv_g line]}]]] {
                    set spans [widen $spans {*}$item]
                }
                set x [expr {$x + $hv_slot}]
                set last {}
                continue
            }
        }

        # cells of thin devices
        set start 0
        if {$last ne ""} {
            if {[lrange $first 1 2] eq $last} {
                set start 1
                set x [expr {$x + $half_pitch}]
            } else {
                set x [expr {$x + $break_gap}]
            }
        }
        foreach slot [lrange $cell $start end] {
            if {[lindex $slot 0] eq "node"} {
                lassign $slot - nnet pnet
                lappend slots [list node $nnet $pnet $x]
                foreach net [list $nnet $pnet] {
                    if {![is_supply $net] && $net ni $inner_nodes} {set spans [widen $spans $net $x]}
                }
                set last [list $nnet $pnet]
            } else {
                lappend slots [concat $slot $x]
                set spans [widen $spans [lindex $slot 1] $x]
                set wn [expr {max($wn, [lindex $slot 3])}]
                set wp [expr {max($wp, [lindex $slot 5])}]
            }
            set x [expr {$x + $half_pitch}]
        }
        set x [expr {$x - $half_pitch}]
    }
    lappend slab_slots $slots
    lappend slab_spans $spans
    lappend slab_wmax [list $wn $wp]
    set x_end [expr {max($x_end, $x)}]
}
set x_end [expr {$x_end + 0.2}]
set cell_x2 [expr {$x_end + $nwell_keep + $ring_w + 0.6}]

# METAL 4
# Output pins first, at the drain of each last stage; the replica loads keep
# other nets' metal 4 away
set m4 {}
set pin_x {}
set spans [lindex $slab_spans 0]
foreach net [concat $left_pins $right_pins] {
    if {![dict exists $spans $net]} continue
    lassign [dict get $spans $net] a b
    set x [expr {[lsearch $left_pins $net] >= 0 ? $a : $b}]
    dict set pin_x $net $x
    lappend m4 [list $net [expr {$x - 0.3}] [expr {$x + 0.3}] -1 0]
}
dict for {net place} $mims {
    lassign $place s mx
    lappend m4 [list $net [expr {$mx - 1.0}] [expr {$mx + $mim_m3 + 1.0}] [expr {$s - 0.5}] $s]
}

set riser_of {}
foreach net $risers {
    set where {}
    for {set s 0} {$s < $slab_count} {incr s} {
        if {[dict exists [lindex $slab_spans $s] $net]} {lappend where $s}
    }
    set lo [lindex $where 0]
    set hi [lindex $where end]
    if {$net eq "pck"} {set hi $slab_count}
    if {[dict exists $port_name $net] && ![dict exists $pin_x $net] && $net ne "pck"} {set lo -1}
    if {$lo == $hi} continue
    set best {}
    for {set x [expr {$x_start + 0.5}]} {$x < $x_end - 0.5} {set x [expr {$x + 0.05}]} {
        if {[clashes $m4 $net $x $lo $hi]} continue
        set cost 0
        foreach s $where {
            lassign [dict get [lindex $slab_spans $s] $net] a b
            set cost [expr {$cost + max(0, $a - $x, $x - $b)}]
        }
        if {$best eq "" || $cost < [lindex $best 1] - 1e-6} {set best [list $x $cost]}
    }
    if {$best eq ""} {error "no room for the metal 4 of $net"}
    set x [format %.3f [lindex $best 0]]
    dict set riser_of $net [list $x $where $lo $hi]
    lappend m4 [list $net [expr {$x - 0.3}] [expr {$x + 0.3}] $lo $hi]
    foreach s $where {
        lset slab_spans $s [widen [lindex $slab_spans $s] $net $x]
    }
}

# tracks, each net on the lowest track that is free over its extent
set slab_tracks {}
set slab_track_count {}
foreach spans $slab_spans {
    set track_end {}
    set track_index {}
    foreach item [lsort -real -index 1 [lmap net [dict keys $spans] {list $net {*}[dict get $spans $net]}]] {
        lassign $item net a b
        set index 0
        while {$index < [llength $track_end] && $a - [lindex $track_end $index] < $track_space + 0.6} {incr index}
        if {$index == [llength $track_end]} {lappend track_end $b} else {lset track_end $index $b}
        dict set track_index $net $index
    }
    lappend slab_tracks $track_index
    lappend slab_track_count [llength $track_end]
}

# HEIGHTS
# Each row is measured from its channel edge to the centre of its tap strip
set hv_depth [expr {2 * [dict get $hv_g ring_y] + 0.2}]
set y [expr {$ring_w + 1.0}]
set slab_y {}
for {set s 0} {$s < $slab_count} {incr s} {
    lassign [lindex $slab_wmax $s] wn wp
    set n_depth [expr {$wn + $endcap + $tap_keep + 0.25}]
    if {$s == $slab_count - 1} {set n_depth [expr {max($n_depth, $hv_depth)}]}
    set p_depth [expr {$wp + $endcap + $tap_keep + 0.25}]
    set flip [lindex $mirrored $s]
    set low_depth  [expr {$flip ? $p_depth : $n_depth}]
    set high_depth [expr {$flip ? $n_depth : $p_depth}]
    if {$s == 0} {set y [expr {$y + 0.25}]}
    set low_edge [expr {$y + $low_depth}]
    set track_y0 [expr {$low_edge + $first_track}]
    set mim_y [expr {$y + 0.6}]
    dict for {net place} $mims {
        if {[lindex $place 0] == $s} {
            set track_y0 [expr {max($track_y0, $mim_y + $mim_h + $mim_keep + 0.5)}]
        }
    }
    set high_edge [expr {$track_y0 + ([lindex $slab_track_count $s] - 1) * $track_pitch + $first_track}]
    set rail_high [expr {$high_edge + $high_depth}]
    lappend slab_y [dict create rail_low $y low_edge $low_edge track_y0 $track_y0 \
        high_edge $high_edge rail_high $rail_high mim_y $mim_y]
    set y $rail_high
}
set y_top [dict get [lindex $slab_y end] rail_high]
set cell_y2 [expr {$y_top + 0.25 + 0.18 + $nwell_keep + $ring_w}]

proc track {s net} {
    global slab_y slab_tracks track_pitch
    expr {[dict get [lindex $slab_y $s] track_y0] + [dict get [lindex $slab_tracks $s] $net] * $track_pitch}
}

# DEVICES
set cuts {}
foreach slot [concat {*}$slab_slots] {
    if {[lindex $slot 0] eq "replica"} {lappend cuts [lindex $slot end]}
}
# Rows hang from their channel edge: d is +1 for a row above its channel
set lines {}
set labels {}
for {set s 0} {$s < $slab_count} {incr s} {
    set here [lindex $slab_y $s]
    dict with here {}
    set flip [lindex $mirrored $s]
    set rows [dict create n [list [expr {$flip ? $high_edge : $low_edge}] [expr {$flip ? 1 : -1}] [expr {$flip ? $rail_high : $rail_low}] ndiff ndc] \
                          p [list [expr {$flip ? $low_edge : $high_edge}] [expr {$flip ? -1 : 1}] [expr {$flip ? $rail_low : $rail_high}] pdiff pdc]]
    set slots [lindex $slab_slots $s]
    set count [llength $slots]

    # diffusion and poly of each gate
    for {set i 0} {$i < $count} {incr i} {
        set slot [lindex $slots $i]
        if {[lindex $slot 0] ne "gate"} continue
        lassign $slot - net nname wn pname wp xg
        set x1 [lindex $slots [expr {$i - 1}] end]
        set x2 [lindex $slots [expr {$i + 1}] end]
        set ends {}
        foreach side {n p} w [list $wn $wp] {
            lassign [dict get $rows $side] edge d rail diff
            if {$w == 0} continue
            set a [expr {$x1 - ($i == 1 || [lindex $slots [expr {$i - 2}] 0] ne "gate" ? $diff_end : 0)}]
            set b [expr {$x2 + ($i == $count - 2 || [lindex $slots [expr {$i + 2}] 0] ne "gate" ? $diff_end : 0)}]
            rect $diff $a $edge $b [expr {$edge + $d * $w}]
            lappend ends [expr {$edge + $d * ($w + $endcap)}]
        }
        set yt [track $s $net]
        if {$wn == 0} {lappend ends [expr {$yt - [lindex [dict get $rows p] 1] * 0.165}]}
        set y1 [tcl::mathfunc::min {*}$ends]
        set y2 [tcl::mathfunc::max {*}$ends]
        rect poly [expr {$xg - 0.075}] $y1 [expr {$xg + 0.075}] $y2

        # gate contact on its own track
        rect poly [expr {$xg - 0.165}] [expr {$yt - 0.165}] [expr {$xg + 0.165}] [expr {$yt + 0.165}]
        land $xg $yt 0
        rect pc [expr {$xg - 0.085}] [expr {$yt - 0.085}] [expr {$xg + 0.085}] [expr {$yt + 0.085}]
    }

    # contacts of each node; supplies run on li to the tap strip, the rest rise to their track
    for {set i 0} {$i < $count} {incr i} {
        set slot [lindex $slots $i]
        if {[lindex $slot 0] ne "node"} continue
        lassign $slot - nnet pnet x
        foreach side {n p} net [list $nnet $pnet] supply {vss vdd} {
            if {$net eq "-"} continue
            lassign [dict get $rows $side] edge d rail diff contact
            set widths {}
            foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
                if {$j < 0 || $j >= $count} continue
                set other [lindex $slots $j]
                if {[lindex $other 0] eq "gate"} {lappend widths [lindex $other [expr {$side eq "n" ? 3 : 5}]]}
            }
            set h [tcl::mathfunc::min {*}$widths]
            if {$h == 0} continue
            set n_cut [expr {int(($h - 0.29) / 0.34) + 1}]
            set mid [expr {$edge + $d * $h / 2.0}]
            for {set k 0} {$k < $n_cut} {incr k} {
                set yc [expr {$mid + ($k - ($n_cut - 1) / 2.0) * 0.34}]
                rect $contact [expr {$x - 0.085}] [expr {$yc - 0.085}] [expr {$x + 0.085}] [expr {$yc + 0.085}]
            }
            set y_cut1 [expr {$mid - ($n_cut - 1) * 0.17 - 0.165}]
            set y_cut2 [expr {$mid + ($n_cut - 1) * 0.17 + 0.165}]
            if {$net eq $supply} {
                rect li [expr {$x - 0.085}] [expr {min($y_cut1, $rail)}] [expr {$x + 0.085}] [expr {max($y_cut2, $rail)}]
                # the tap strip stops short of the thick replicas, so the node reaches the rail on metal 1
                foreach c $cuts {
                    if {abs($x - $c) < 1.7 && abs($rail - [dict get [lindex $slab_y end] rail_low]) < 0.01} {stack $x $rail 0 1}
                }
            } else {
                set y_pad [expr {$edge - $d * 0.3}]
                rect li [expr {$x - 0.085}] [expr {min($y_cut1, $y_pad)}] [expr {$x + 0.085}] [expr {max($y_cut2, $y_pad)}]
                if {$net in $inner_nodes} {
                    stack $x $y_pad 0 1
                    lappend labels [list $net $x $y_pad]
                } else {
                    stack $x $y_pad 0 2
                    lappend lines [list $s $net $x $y_pad]
                }
            }
        }
    }

    # thick replicas from the kit generator, each in its own guard ring
    foreach slot $slots {
        if {[lindex $slot 0] ne "replica"} continue
        lassign $slot - net gate name c
        lassign [dict get $rows n] edge d rail
        dict with hv_g {}
        set cy [expr {$edge + $d * $ring_y}]
        device $name $hv $c $cy w $replica_w l 0.5 nf 1 guard 1 topc 1 botc 1

        # ring onto the rail
        set y_ring [expr {$cy + $d * ($ring_y - 0.085)}]
        rect m1 [expr {$c - 0.645}] [expr {$y_ring - 0.145}] [expr {$c + 0.645}] [expr {$y_ring + 0.145}]
        foreach dx {-0.5 0 0.5} {
            set xc [expr {$c + $dx}]
            rect li [expr {$xc - 0.165}] [expr {$y_ring - 0.085}] [expr {$xc + 0.165}] [expr {$y_ring + 0.085}]
            rect mcon [expr {$xc - 0.085}] [expr {$y_ring - 0.085}] [expr {$xc + 0.085}] [expr {$y_ring + 0.085}]
            if {$dx != 0} {
                rect m1 [expr {$xc - 0.115}] [expr {min($y_ring, $rail)}] [expr {$xc + 0.115}] [expr {max($y_ring, $rail)}]
            }
        }

        # gate pad towards the channel, the other one grown to the metal 1 minimum area
        set y_gate [expr {$cy - $d * $gate_y}]
        set x_gate [expr {$c + $line}]
        rect m1 [expr {$c - $pad}] [expr {$y_gate - 0.115}] [expr {$x_gate + 0.16}] [expr {$y_gate + 0.115}]
        drop $x_gate $y_gate
        lappend lines [list $s $gate $x_gate $y_gate]

        # source on the ring, drain up to its track
        set half [expr {max(0.16, $replica_w / 2.0 - 0.05)}]
        set x_inner [expr {$c - $strip}]
        set x_ring [expr {$c - $ring}]
        rect m1 [expr {$x_ring - 0.115}] [expr {$cy - $half}] $x_inner [expr {$cy + $half}]
        rect li [expr {$x_ring - 0.085}] [expr {$cy - 0.165}] [expr {$x_ring + 0.085}] [expr {$cy + 0.165}]
        rect mcon [expr {$x_ring - 0.085}] [expr {$cy - 0.085}] [expr {$x_ring + 0.085}] [expr {$cy + 0.085}]
        drop [expr {$c + $sd}] $cy [expr {$replica_w - 0.1}]
        lappend lines [list $s $net [expr {$c + $sd}] $cy]
    }
}

# lines into the channels
foreach item $lines {
    lassign $item s net x y
    set yt [track $s $net]
    vline $x $y $yt
    land $x $yt 2
}

# REPLICA LOADS
# Top plate on the replica node, bottom plate on VSS; each top plate rises on
# metal 4 to its track
foreach net {ra rb} name {xcra xcrb} {
    lassign [dict get $mims $net] s x
    set mim_y [dict get [lindex $slab_y $s] mim_y]
    set rail [dict get [lindex $slab_y $s] rail_low]
    mim $name $replica_c $x $mim_y 0
    set x_top [expr {$x + 0.2 + $replica_c / 2.0}]
    set yt [track $s $net]
    rect m4 [expr {$x_top - 0.2}] [expr {$mim_y + $mim_h / 2.0}] [expr {$x_top + 0.2}] $yt
    stack $x_top $yt 3 4

    # bottom plate down to the VSS rail
    rect m3 $x [expr {$rail - 0.1}] [expr {$x + 0.6}] $mim_y
    stack [expr {$x + 0.3}] [expr {$rail}] 1 3
    rect m2 [expr {$x + 0.1}] [expr {$rail - 0.25}] [expr {$x + 0.5}] [expr {$rail + 0.25}]
}

# TRACKS
# inner nets labelled once, at the left end of a track
set labelled {}
for {set s 0} {$s < $slab_count} {incr s} {
    dict for {net span} [lindex $slab_spans $s] {
        lassign $span a b
        set yt [track $s $net]
        rect m3 [expr {$a - 0.3}] [expr {$yt - 0.15}] [expr {$b + 0.3}] [expr {$yt + 0.15}]
        if {![dict exists $port_name $net] && [lsearch $labelled $net] < 0} {
            box [um [expr {$a - 0.3}]] [um [expr {$yt - 0.15}]] [um $a] [um [expr {$yt + 0.15}]]
            label $net c metal3
            lappend labelled $net
        }
    }
}
foreach item $labels {
    lassign $item net x y
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c metal1
}

# RISERS
# metal 4 from track to track; PCK goes on to the top edge
dict for {net riser} $riser_of {
    lassign $riser x where lo hi
    set ys {}
    foreach s $where {
        set yt [track $s $net]
        stack $x $yt 3 4
        lappend ys $yt
    }
    set y1 [expr {$lo < 0 ? 0.1 : [tcl::mathfunc::min {*}$ys]}]
    set y2 [expr {$hi == $slab_count ? $cell_y2 - 0.1 : [tcl::mathfunc::max {*}$ys]}]
    rect m4 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
}
set x [lindex [dict get $riser_of pck] 0]
pin PCK metal4 [expr {$x - 0.2}] [expr {$cell_y2 - 0.5}] [expr {$x + 0.2}] [expr {$cell_y2 - 0.1}] 1

# PINS
# Each output drops on metal 4 from its lowest track to the bottom edge
foreach net [concat $left_pins $right_pins] {
    if {[dict exists $pin_x $net]} {
        set x [dict get $pin_x $net]
        set yt [track 0 $net]
        stack $x $yt 3 4
        rect m4 [expr {$x - 0.2}] 0.1 [expr {$x + 0.2}] $yt
    } else {
        set x [lindex [dict get $riser_of $net] 0]
    }
    pin [dict get $port_name $net] metal4 [expr {$x - 0.2}] 0.1 [expr {$x + 0.2}] 0.5 [dict get $port_index $net]
}

# TAP STRIPS AND WELLS
# One tap strip a rail; the VDD rails sit in the n-well of their PMOS rows
set x_tap1 [expr {$x_start - 0.4}]
set x_tap2 [expr {$x_end + 0.2}]
set rails {}
for {set s 0} {$s <= $slab_count} {incr s} {
    if {$s < $slab_count} {
        set y [dict get [lindex $slab_y $s] rail_low]
    } else {
        set y [dict get [lindex $slab_y end] rail_high]
    }
    set kind [expr {$s % 2 == 0 ? "vss" : "vdd"}]
    lappend rails [list $kind $y]
}
foreach rail $rails {
    lassign $rail kind y
    if {$kind eq "vss"} {
        # broken around the thick replicas, whose own rings reach the rail
        set a $x_tap1
        set y_top_rail [dict get [lindex $slab_y end] rail_low]
        foreach c [lsort -real $cuts] {
            if {abs($y - $y_top_rail) > 0.01} break
            tap_strip psd psc $a [expr {$c - 1.6}] $y
            set a [expr {$c + 1.6}]
        }
        tap_strip psd psc $a $x_tap2 $y
        rect m1 [expr {$ring_w - 0.3 + 0.2}] [expr {$y - 0.24}] [expr {$cell_x2 - 0.2}] [expr {$y + 0.24}]
    } else {
        tap_strip nsd nsc $x_tap1 $x_tap2 $y
        rect m1 [expr {$x_start - 0.95}] [expr {$y - 0.24}] [expr {$x_tap2}] [expr {$y + 0.24}]
    }
}
for {set s 0} {$s < $slab_count} {incr s} {
    set here [lindex $slab_y $s]
    dict with here {}
    if {[lindex $mirrored $s]} {
        set a [expr {$rail_low}]
        set b [expr {$low_edge + 0.3}]
    } else {
        set a [expr {$high_edge - 0.3}]
        set b [expr {$rail_high + 0.25 + 0.18}]
    }
    if {$s == 0} {set b [expr {$rail_high}]}
    if {$s == 1} {set a [dict get [lindex $slab_y 0] high_edge]; set a [expr {$a - 0.3}]}
    rect nwell [expr {$x_tap1 - 0.18}] $a [expr {$x_tap2 + 0.18}] $b
}

# SUBSTRATE RING AND SUPPLY PINS
# VSS rails reach the ring at both sides; the VDD rails meet on a metal 2 strap at the left
tap_ring psubdiff psc 0 0 $cell_x2 $cell_y2
set x_strap [expr {$x_start - 0.75}]
set vdd_y {}
foreach rail $rails {
    lassign $rail kind y
    if {$kind eq "vdd"} {lappend vdd_y $y}
}
foreach y $vdd_y {stack $x_strap $y 1 2}
rect m2 [expr {$x_strap - 0.2}] [lindex $vdd_y 0] [expr {$x_strap + 0.2}] [lindex $vdd_y end]
set y [lindex $vdd_y end]
pin VDD metal1 [expr {$x_strap - 0.2}] [expr {$y - 0.145}] [expr {$x_strap + 0.2}] [expr {$y + 0.145}] 8
pin VSS metal1 0.09 0.09 0.42 0.42 9

select top cell
save vbb_clkdrv
gds write vbb_clkdrv
quit -noprompt
