# SIZES
set pair_w       1.335  ;# pfet_01v8, twelve fingers a side (16.02 um)
set pair_l       0.5
set unit_l       158.5  ;# res_xhigh_po_0p69, the divider's unit
set upper_w      16.54  ;# cap_mim_m3_1, two units for XCRU, 30 um long
set lower_w      15.06  ;# cap_mim_m3_1, two units for XCRL
set mim_l        30

# KIT SPACINGS
set pitch        2.37   ;# guard ring taps 0.27 um apart at least
set pair_pitch   3.88   ;# two-finger pair units; a gap falls on each cross PMOS's source
set gate_rise    0.51   ;# lower guard ring centre to lower gate pad, every thin device
set unit_pitch   1.17   ;# generator's own pitch for res_xhigh_po_0p69
set plate_in     0.2    ;# bottom plate around the MIM, MIM around the top plate
set plate_via    1.66   ;# bottom plate beyond the MIM on its via side
set plate_gap    0.44   ;# plain bottom-plate edges facing, 0.84 between MIMs
set track_pitch  0.9    ;# metal 3, 0.34 wide
set spine_pitch  0.9    ;# metal 2, 0.28 wide

# HELPERS
source [file join [file dirname [info script]] draw.tcl]

proc hwire {layer x1 x2 y {width 0.3}} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $width / 2.0}] [expr {max($x1, $x2)}] [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    rect $layer [expr {$x - $width / 2.0}] [expr {min($y1, $y2)}] [expr {$x + $width / 2.0}] [expr {max($y1, $y2)}]
}

# Narrow cuts, so that metal 2 lines at 0.44 um pitch can pass each other
proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.17}] [expr {$x + 0.13}] [expr {$y + 0.17}]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.16}] [expr {$x + 0.14}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Thin device with its guard ring; lower ring centre line at y_base, centred at x.
# Returns the height between the ring centre lines.
proc mos {name kind x y_base w l args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$kind $name w $w l $l nf 1 guard 1 topc 1 botc 1 {*}$args
    select top cell
    edit
    select cell $name
    lassign [instance list abutment] x1 y1 x2 y2
    shift $name [expr {$x - ($x1 + $x2) / 400.0}] [expr {$y_base - $y1 / 200.0}]
    expr {($y2 - $y1) / 200.0}
}

# Metal 2 from y up or down to the net's track in a channel
proc stub {channel net x y} {
    global track_y track_x
    set ty $track_y($channel,$net)
    set end [expr {$ty + ($ty > $y ? 0.185 : -0.185)}]
    vwire m2 $x $y $end 0.28
    via2 $x $ty
    lappend track_x($channel,$net) $x
}

drc off
snap internal
cellname rename (UNNAMED) vbb_cmp

# PLAN
# The replica units stand in one row at the right edge, as tall as the cell. Left
# of them, the four MIM units sit at the bottom and the transistors above them in
# five rows: NMOS logic, PMOS logic, the core (cross pairs, resets and output
# inverters, both kinds side by side) and the two input pair rows. Every row has
# its drains and sources up and its gates down. Each row meets the next in a
# channel of metal 3 tracks, one a net, which metal 2 stubs reach straight from
# the strips and the gate pads. Rows that share a channel are half a pitch apart,
# so no two stubs meet. Metal 2 columns join a net's tracks across rows, at the
# axis and at empty PMOS logic places. Only the inputs go out to spines.
# The core holds every device on out1 and out2, so those nets use two channels and
# a short column on the axis. Tracks of the two sides lie in mirror order, so that
# p1 and p2 have the same neighbours; a - leaves a track empty. out1 and out2
# share one track height in each channel (a|b), each on its own side of the axis,
# and out2 crosses out1 on metal 4, because a difference of a tenth of a
# femtofarad between them moves the switching point by about a millivolt.
set channels {
    bottom {CMPCK DEC decb setb rstb}
    low    {nb na ng1 ng2 CMPCK setb DEC decb rstb tailg ckb}
    high   {VSS VDD tailr tailg DEC decb ckb - out1|out2}
    supply {setb - out1|out2 - rstb - p1 p2 - VMID vrn}
    pair   {p2 p1 - - VMID vrn}
    top    {p1 p2}
}
set spine_left  {VMID}
set spine_right {vrn}

# columns: net, PMOS logic place, offset from its centre
set columns {
    out1 0 -0.44
    setb -4 -0.44  DEC -4 0  decb -4 0.44
    rstb 4 0.44  tailg 4 0  ckb 4 -0.44
    CMPCK 6 0.44
    p1 -1 -1.505  p2 1 1.505
}

# DEVICES
# row, place, name, kind, w, l, source, drain, gate. Logic PMOS stand at whole
# pitches, the other rows at half pitches. Sources are on the left strip, except
# on the right half of the core, which mirrors the left.
set n_lvt sky130_fd_pr__nfet_01v8_lvt
set p_lvt sky130_fd_pr__pfet_01v8_lvt
set nfet  sky130_fd_pr__nfet_01v8
set pfet  sky130_fd_pr__pfet_01v8
set table {
    nmos -8 xmlb4 nfet 0.42 0.15 VSS nb DEC
    nmos -7 xmlb3 nfet 0.42 0.15 nb decb rstb
    nmos -6 xmla4 nfet 0.6 0.15 VSS na decb
    nmos -5 xmla3 nfet 0.6 0.15 na DEC setb
    nmos -3 xmg6 nfet 0.84 0.15 VSS ng2 rstb
    nmos -2 xmg5 nfet 0.84 0.15 ng2 ng1 setb
    nmos -1 xmg4 nfet 0.84 0.15 ng1 tailg CMPCK
    nmos 0 xmckn nfet 0.42 0.15 VSS ckb CMPCK
    plogic -8 xmlb2 pfet 0.42 0.15 VDD decb DEC
    plogic -7 xmlb1 pfet 0.7 0.15 VDD decb rstb
    plogic -6 xmla2 pfet 0.42 0.15 VDD DEC decb
    plogic -5 xmla1 pfet 0.42 0.15 VDD DEC setb
    plogic -3 xmg2 pfet 0.7 0.15 VDD tailg setb
    plogic -2 xmt_a pfet 2 0.15 VDD tailr tailg
    plogic -1 xmg1 pfet 0.7 0.15 VDD tailg CMPCK
    plogic 0 xmt_b pfet 2 0.15 VDD tailr tailg
    plogic 1 xmg3 pfet 0.7 0.15 VDD tailg rstb
    plogic 2 xmckp pfet 0.42 0.15 VDD ckb CMPCK
    core -5 xms1p pfet 0.42 0.15 VDD setb out2
    core -4 xms1n nfet 0.84 0.15 VSS setb out2
    core -3 xmr1 nfet 0.42 0.15 VSS out1 ckb
    core -2 xmp1 p_lvt 1.5 0.35 p1 out1 out2
    core -1 xmn1 n_lvt 0.42 0.15 VSS out1 out2
    core 0 xmn2 n_lvt 0.42 0.15 VSS out2 out1
    core 1 xmp2 p_lvt 1.5 0.35 p2 out2 out1
    core 2 xmr2 nfet 0.42 0.15 VSS out2 ckb
    core 3 xms2n nfet 0.84 0.15 VSS rstb out1
    core 4 xms2p pfet 0.42 0.15 VDD rstb out1
}

# ROWS AND CHANNELS
# bottom to top: channel, row, channel, ...
set row_height {nmos 2.41 plogic 3.66 core 3.16 pair1 3.0 pair2 3.0}
set channel_up {nmos low plogic high core supply pair1 pair pair2 top}
set channel_down {nmos bottom plogic low core high pair1 supply pair2 pair}
set y 64.0
foreach item {bottom nmos low plogic high core supply pair1 pair pair2 top} {
    if {[dict exists $channels $item]} {
        set y [expr {$y + 0.5}]
        foreach entry [dict get $channels $item] {
            foreach net [split $entry |] {
                set track_y($item,$net) [expr {$y + 0.17}]
                set track_x($item,$net) {}
            }
            set y [expr {$y + $track_pitch}]
        }
        set y [expr {$y + 0.3}]
    } else {
        set base($item) [expr {$y + 0.2}]
        set y [expr {$base($item) + [dict get $row_height $item] + 0.3}]
    }
}
set block_top $y

# INPUT PAIR
# Two-finger units that share their drain, six a side in two rows in checkerboard
# order, so that both centroids lie on the axis and the mirror image swaps A and
# B; a dummy unit at each end of each row. The pair's gate tracks lie above all
# its drain and source tracks in both channels that it shares, so its stubs need
# no grid of their own.
set order1 {D A B A B A B D}
set order2 {D B A B A B A D}
set pair_ring [expr {$pair_l + 0.86}]
foreach row {pair1 pair2} order [list $order1 $order2] {
    set y_base $base($row)
    set y_mid [expr {$y_base + $pair_w / 2.0 + 0.8325}]
    set strap_y($row) $y_mid
    set y_gate [expr {$y_base + $gate_rise}]
    for {set k 0} {$k < 8} {incr k} {
        set x [expr {($k - 3.5) * $pair_pitch}]
        set kind [lindex $order $k]
        set name [dict get {A xmi1 B xmi2 D xmd} $kind]_$row$k
        mos $name $pfet $x $y_base $pair_w $pair_l nf 2 poverlap 1
        hwire m1 [expr {$x - 0.625}] [expr {$x + 0.625}] $y_gate 0.23
        foreach dx {-0.45 0.45} {
            set xc [expr {$x + $dx}]
            rect mcon [expr {$xc - 0.085}] [expr {$y_base - 0.085}] [expr {$xc + 0.085}] [expr {$y_base + 0.085}]
        }
        if {$kind eq "D"} {
            hwire m1 [expr {$x - $pair_ring - 0.145}] [expr {$x + $pair_ring + 0.145}] $y_mid 0.23
            foreach side {-1 1} {
                set xc [expr {$x + $side * $pair_ring}]
                rect mcon [expr {$xc - 0.085}] [expr {$y_mid - 0.085}] [expr {$xc + 0.085}] [expr {$y_mid + 0.085}]
            }
            rect m1 [expr {$x - 0.145}] $y_base [expr {$x + 0.145}] $y_gate
            continue
        }
        foreach dx {-0.79 0.79} {
            via1 [expr {$x + $dx}] $y_mid
            via2 [expr {$x + $dx}] $y_mid
        }
        via1 $x $y_mid
        stub [dict get $channel_up $row] [dict get {A p1 B p2} $kind] $x $y_mid
        set y_via [expr {$y_gate - 0.04}]
        rect m1 [expr {$x - 0.145}] [expr {$y_via - 0.17}] [expr {$x + 0.145}] $y_gate
        via1 $x $y_via
        stub [dict get $channel_down $row] [dict get {A VMID B vrn} $kind] $x $y_via
    }
}

# TRANSISTORS
# In the core, each device's guard ring has its own piece of rail, which a stub
# takes down to the VDD or VSS track of the channel below.
foreach {row place name kind w l source drain gate} $table {
    set kind [set $kind]
    set x [expr {($row eq "plogic" ? $place : $place + 0.5) * $pitch}]
    set x [expr {abs($x) < 1e-9 ? 0 : $x}]
    set y_base $base($row)
    set height [mos $name $kind $x $y_base $w $l]
    set y_mid [expr {$y_base + $height / 2.0}]
    set sd [expr {$l / 2.0 + 0.145}]
    set ring [expr {$l / 2.0 + 0.715}]
    set side [expr {$row eq "core" && $place >= 0 ? 1 : -1}]
    set up [dict get $channel_up $row]
    set down [dict get $channel_down $row]

    foreach net [list $source $drain] x_strip [list [expr {$x + $side * $sd}] [expr {$x - $side * $sd}]] {
        if {$net in {VDD VSS}} {
            set out [expr {$x_strip > $x ? 1 : -1}]
            set y_bar [expr {$y_mid - $w / 2.0 + 0.115}]
            hwire m1 $x_strip [expr {$x + $out * ($ring + 0.145)}] $y_bar 0.23
            set xc [expr {$x + $out * $ring}]
            rect mcon [expr {$xc - 0.085}] [expr {$y_bar - 0.085}] [expr {$xc + 0.085}] [expr {$y_bar + 0.085}]
            continue
        }
        via1 $x_strip $y_mid
        stub $up $net $x_strip $y_mid
    }
    set y_gate [expr {$y_base + $gate_rise}]
    set y_via [expr {$y_gate - 0.04}]
    rect m1 [expr {$x - 0.145}] [expr {$y_via - 0.17}] [expr {$x + 0.145}] [expr {$y_gate + 0.115}]
    via1 $x $y_via
    stub $down $gate $x $y_via

    # unused upper gate pad, grown to the metal 1 minimum area
    set y_top [expr {$y_base + $height - $gate_rise}]
    rect m1 [expr {$x - 0.145}] [expr {$y_top - 0.115}] [expr {$x + 0.145}] [expr {$y_top + 0.2}]

    # guard ring onto the rail
    foreach dx {-0.45 0.45} {
        set xc [expr {$x + $dx}]
        rect mcon [expr {$xc - 0.085}] [expr {$y_base - 0.085}] [expr {$xc + 0.085}] [expr {$y_base + 0.085}]
    }
    if {$row eq "core"} {
        hwire m1 [expr {$x - $ring}] [expr {$x + $ring}] $y_base
        set x_tie [expr {$x + $side * 0.45}]
        set taken {0.44}
        foreach {net place offset} $columns {
            lappend taken [expr {$place * $pitch + $offset}]
        }
        foreach x_column $taken {
            if {abs($x_tie - $x_column) < 0.5} {set x_tie [expr {$x - $side * 0.45}]}
        }
        via1 $x_tie $y_base
        stub $down [expr {[string match *nfet* $kind] ? "VSS" : "VDD"}] $x_tie $y_base
    }
}

# RAILS
# metal 1 over the lower guard rings: VSS under the NMOS logic, VDD under the PMOS
# logic and the pair; one n-well over the PMOS logic, one over the pair
set rail_x1 [expr {-8 * $pitch - 1.4}]
set rail_x2 [expr {3.5 * $pair_pitch + $pair_ring + 0.6}]
foreach row {plogic pair1 pair2} {
    hwire m1 $rail_x1 $rail_x2 $base($row)
}
set vdd_top [expr {$base(pair2) + 0.15}]
foreach x [list $rail_x1 $rail_x2] {
    vwire m1 $x [expr {$base(plogic) - 0.15}] $vdd_top
}
rect nwell [expr {$rail_x1 - 0.2}] [expr {$base(plogic) - 0.3}] [expr {$rail_x2 + 0.2}] [expr {$base(plogic) + 3.96}]
rect nwell [expr {$rail_x1 - 0.2}] [expr {$base(pair1) - 0.3}] [expr {$rail_x2 + 0.2}] [expr {$base(pair2) + 3.3}]

# TAIL
# The tail never leaves the pair rows: a minimum metal 3 strap runs over each row's
# source strips, and both straps end in the gap right of the last pair unit. XRT
# stands there in the supply channel, so that only tailr runs down to the logic.
set xrt_x [expr {3 * $pair_pitch}]
set strap_x1 [expr {-2.5 * $pair_pitch - 0.79 - 0.17}]
foreach row {pair1 pair2} {
    hwire m3 $strap_x1 [expr {$xrt_x + 0.17}] $strap_y($row)
    via2 $xrt_x $strap_y($row)
}
set xrt_y [expr {($base(core) + [dict get $row_height core] + $base(pair1)) / 2.0}]
box 0um 0um 0um 0um
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xrt l 3 nx 1 guard 0
select top cell
edit
select cell xrt
lassign [instance list abutment] x1 y1 x2 y2
shift xrt [expr {$xrt_x - ($x1 + $x2) / 400.0}] [expr {$xrt_y - ($y1 + $y2) / 400.0}]
set head_up [expr {$xrt_y + 2.5}]
set head_down [expr {$xrt_y - 2.5}]
via1 $xrt_x $head_up
vwire m2 $xrt_x $head_up [expr {$strap_y(pair2) + 0.185}] 0.28
via1 $xrt_x $head_down
vwire m2 $xrt_x $head_down [expr {$track_y(high,tailr) - 0.185}] 0.28
via2 $xrt_x $track_y(high,tailr)
lappend track_x(high,tailr) $xrt_x

# SPINES
set x_right [expr {max(-$rail_x1, $rail_x2) + 0.8}]
set x_left -$x_right
foreach net $spine_left {
    set spine_x($net) $x_left
    set x_left [expr {$x_left - $spine_pitch}]
}
foreach net $spine_right {
    set spine_x($net) $x_right
    set x_right [expr {$x_right + $spine_pitch}]
}
set spine_nets [lsearch -all -inline -not [concat $spine_left $spine_right] -]
foreach net $spine_nets {
    set ys {}
    foreach key [array names track_y *,$net] {
        lappend ys $track_y($key)
        lappend track_x($key) $spine_x($net)
        via2 $spine_x($net) $track_y($key)
    }
    set spine_y1($net) [expr {[tcl::mathfunc::min {*}$ys] - 0.185}]
    set spine_y2($net) [expr {[tcl::mathfunc::max {*}$ys] + 0.185}]
}

# COLUMNS
foreach {net place offset} $columns {
    set x [expr {$place * $pitch + $offset}]
    set ys {}
    foreach key [array names track_y *,$net] {
        lappend ys $track_y($key)
        lappend track_x($key) $x
        via2 $x $track_y($key)
    }
    vwire m2 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.185}] [expr {[tcl::mathfunc::max {*}$ys] + 0.185}] 0.28
}

# out2 from its supply track down the axis, over out1 on metal 4
set y_out $track_y(high,out2)
set y_hop [expr {$y_out + $track_pitch}]
via2 0.44 $track_y(supply,out2)
lappend track_x(supply,out2) 0.44
vwire m2 0.44 $y_hop [expr {$track_y(supply,out2) + 0.185}] 0.28
stack 0.44 $y_hop 2 4
hwire m4 0.44 -1.3 $y_hop 0.6
vwire m4 -1.3 $y_hop $y_out 0.6
stack -1.3 $y_out 3 4
lappend track_x(high,out2) -1.3

# SUPPLY TRACKS AND PIN TRACKS
set cell_x1 [expr {$x_left - 1.5}]
lappend track_x(high,VSS) [expr {$cell_x1 + 0.25}]
lappend track_x(high,VDD) $rail_x1
set dec_x [expr {$x_left + $spine_pitch}]
lappend track_x(low,DEC) $dec_x
set ck_x [expr {$x_right + 0.5}]
lappend track_x(bottom,CMPCK) $ck_x

# MIM UNITS
# Two rows of two, via strips outwards, plain edges facing on the axis. The bottom
# plates merge on metal 3 (VSS), the top plates join on a metal 4 cross (vrn).
set mim_h [expr {$mim_l + 2 * $plate_in}]
set half_gap [expr {$plate_gap / 2.0}]
set row_y [list 0 [expr {$mim_h + $plate_gap}]]
foreach y $row_y w [list $lower_w $upper_w] names {{xcrl1 xcrl2} {xcru1 xcru2}} {
    set m3 [expr {$w + $plate_in + $plate_via}]
    mim_unit [lindex $names 0] $w $mim_l [expr {-$half_gap - $m3}] $y 1
    mim_unit [lindex $names 1] $w $mim_l $half_gap $y 0
    rect m3 -$half_gap $y $half_gap [expr {$y + $mim_h}]
}
set mim_top [expr {2 * $mim_h + $plate_gap}]
set lower_m3 [expr {$lower_w + $plate_in + $plate_via}]
set upper_m3 [expr {$upper_w + $plate_in + $plate_via}]
rect m3 [expr {-$half_gap - $lower_m3}] $mim_h [expr {$half_gap + $lower_m3}] [expr {$mim_h + $plate_gap}]

# top plates: a cross on metal 4 over the plain edges, up to the vrn spine
set reach [expr {$half_gap + 2 * $plate_in + 0.8}]
foreach y $row_y {
    hwire m4 -$reach $reach [expr {$y + $mim_h / 2.0}] 0.8
}
set vrn_y [expr {$mim_top + 2.0}]
vwire m4 0 [expr {$mim_h / 2.0}] $vrn_y 1.6
hwire m4 0 $spine_x(vrn) $vrn_y 0.8
stack $spine_x(vrn) $vrn_y 2 4
set spine_y1(vrn) $vrn_y

# REPLICA UNITS
# D B A B A ... B D: eight B units at the odd places and seven A units at the even
# ones share one centroid. Heads join on metal 2 above and below the row, two
# levels each, so that the interleaved pairs can cross.
set unit_x0 [expr {$x_right + 1.5}]
set unit_y 81.33
box 0um 0um 0um 0um
magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p69 xr l $unit_l nx 17 guard 0
select top cell
edit
select cell xr
lassign [instance list abutment] x1 y1 x2 y2
shift xr [expr {$unit_x0 - 0.345 - $x1 / 200.0}] [expr {$unit_y - ($y1 + $y2) / 400.0}]
set head_top [expr {$unit_y + $unit_l / 2.0 + 2.16 + 0.05}]
set head_bottom [expr {$unit_y - $unit_l / 2.0 - 2.16 - 0.05}]
set head_off [expr {$unit_l / 2.0 + 1.08}]

# joins: end, level, first unit, last unit; level 0 goes to the ring
set joins {
    top 1 1 2 top 2 3 5 top 1 4 6 top 2 7 9 top 1 8 10 top 2 11 13 top 1 12 14
    top 0 15 15 top 0 0 0 top 0 16 16
    bottom 1 1 3 bottom 2 2 4 bottom 1 5 7 bottom 2 6 8 bottom 1 9 11 bottom 2 10 12
    bottom 1 13 15 bottom 0 14 14 bottom 0 0 0 bottom 0 16 16
}
set cell_y1 -3.5
set cell_y2 [expr {$head_top + 2.6}]
foreach {end level first last} $joins {
    set sign [expr {$end eq "top" ? 1 : -1}]
    set y_head [expr {$unit_y + $sign * $head_off}]
    set y_level [expr {$sign > 0 ? $head_top + 0.7 * $level : $head_bottom - 0.7 * $level}]
    if {$level == 0} {
        set y_level [expr {$sign > 0 ? $cell_y2 - 0.3 : $cell_y1 + 0.3}]
    }
    foreach unit [list $first $last] {
        set x [expr {$unit_x0 + $unit * $unit_pitch}]
        vwire m1 $x $y_head $y_level 0.32
        if {$level > 0} {via1 $x $y_level}
    }
    if {$level > 0} {
        hwire m2 [expr {$unit_x0 + $first * $unit_pitch - 0.15}] [expr {$unit_x0 + $last * $unit_pitch + 0.15}] $y_level
    }
}

# vrn from units 1 and 2 over the top of the row to its spine
set vrn_level [expr {$head_top + 0.7}]
hwire m2 $spine_x(vrn) [expr {$unit_x0 + $unit_pitch}] $vrn_level
set spine_y2(vrn) [expr {$vrn_level + 0.15}]

# DRAW TRACKS AND SPINES
# a track that only joins a stub to a column is grown to the metal 3 minimum area
foreach key [array names track_y] {
    if {[llength $track_x($key)] == 0} continue
    set x1 [expr {[tcl::mathfunc::min {*}$track_x($key)] - 0.17}]
    set x2 [expr {[tcl::mathfunc::max {*}$track_x($key)] + 0.17}]
    if {$x2 - $x1 < 0.8} {
        set x1 [expr {$x1 - 0.25}]
        set x2 [expr {$x2 + 0.25}]
    }
    hwire m3 $x1 $x2 $track_y($key) 0.34
}
foreach net $spine_nets {
    vwire m2 $spine_x($net) $spine_y1($net) $spine_y2($net) 0.28
}

# VSS rail to the substrate ring, supply tracks down to metal 1
hwire m1 $cell_x1 [expr {0.5 * $pitch + 0.9}] $base(nmos)
stack [expr {$cell_x1 + 0.25}] $track_y(high,VSS) 1 3
via2 $rail_x1 $track_y(high,VDD)
via1 $rail_x1 $track_y(high,VDD)

# mim bottom plates down to the ring
set plate_x [expr {$half_gap + $lower_m3 - 1.0}]
rect m3 -$plate_x [expr {$cell_y1 + 0.07}] $plate_x 0.5
rect m2 -$plate_x [expr {$cell_y1 + 0.08}] $plate_x [expr {$cell_y1 + 0.44}]
rect via1 [expr {0.2 - $plate_x}] [expr {$cell_y1 + 0.12}] [expr {$plate_x - 0.2}] [expr {$cell_y1 + 0.38}]
rect via2 [expr {0.2 - $plate_x}] [expr {$cell_y1 + 0.12}] [expr {$plate_x - 0.2}] [expr {$cell_y1 + 0.40}]

# VSS SUBSTRATE RING
set cell_x2 [expr {$unit_x0 + 16 * $unit_pitch + 2.0}]
tap_ring psubdiff psc $cell_x1 $cell_y1 $cell_x2 $cell_y2

# PINS AND LABELS
set pin_y [expr {$block_top + 1.0}]
set ck_y $track_y(bottom,CMPCK)
pin CMPCK metal3 [expr {$ck_x - 0.33}] [expr {$ck_y - 0.17}] [expr {$ck_x + 0.17}] [expr {$ck_y + 0.17}] 1
vwire m2 $spine_x(VMID) $spine_y1(VMID) $pin_y 0.28
pin VMID metal2 [expr {$spine_x(VMID) - 0.14}] [expr {$pin_y - 0.4}] [expr {$spine_x(VMID) + 0.14}] $pin_y 2
set dec_y $track_y(low,DEC)
pin DEC metal3 [expr {$dec_x - 0.17}] [expr {$dec_y - 0.17}] [expr {$dec_x + 0.33}] [expr {$dec_y + 0.17}] 3
pin VDD metal1 [expr {$rail_x1 - 0.15}] [expr {$base(pair1) - 0.15}] [expr {$rail_x1 + 0.15}] [expr {$base(pair1) + 0.15}] 4
pin VSS metal1 [expr {$cell_x1 + 0.09}] [expr {$cell_y1 + 0.09}] [expr {$cell_x1 + 0.42}] [expr {$cell_y1 + 0.42}] 5
box [um [expr {$strap_x1 + 0.1}]] [um [expr {$strap_y(pair1) - 0.1}]] [um [expr {$strap_x1 + 0.3}]] [um [expr {$strap_y(pair1) + 0.1}]]
label tail c metal3
foreach net {ckb tailg ng1 ng2 tailr p1 p2 out1 out2 setb rstb decb na nb vrn} {
    set key [lindex [lsort [array names track_y *,$net]] 0]
    set x [expr {[tcl::mathfunc::min {*}$track_x($key)] + 0.1}]
    box [um $x] [um [expr {$track_y($key) - 0.1}]] [um [expr {$x + 0.2}]] [um [expr {$track_y($key) + 0.1}]]
    label $net c metal3
}

select top cell
save vbb_cmp
gds write vbb_cmp
quit -noprompt
