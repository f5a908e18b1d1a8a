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
set logic_pitch  0.7    ;# the same in the logic channels, for shorter stubs and columns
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
# five rows: the SR latch, the tail NAND3 with the clock inverter, the core (cross
# pairs, resets, output inverters and the tail switch) and the two input pair rows.
# The logic and core rows hold both kinds side by side. Each row meets the next in
# a channel of metal 3 tracks, one a net, which metal 2 stubs reach straight from
# the strips and the gate pads. A row has its drains and sources up and its gates
# down, except the flipped devices, which turn both round. So the latch and the
# NAND3 meet setb and rstb in one channel, the output inverters drive setb and rstb
# down into the channel above the NAND3, and tailg and ckb stay in that channel.
# Rows that share a channel are half a pitch apart, so no two stubs meet. Metal 2
# columns join a net's tracks across rows at empty places. Only the inputs go out
# to spines. Every switching net is kept short, since its wiring is charged from
# VDD in every decision.
# The core holds every device on out1 and out2, so those nets use two channels and
# a short column on the axis. Tracks of the two sides lie in mirror order, so that
# p1 and p2 have the same neighbours; a - leaves a track empty. out1 and out2
# share one track height in each channel (a|b), each on its own side of the axis,
# and out2 crosses out1 on metal 4, because a difference of a tenth of a
# femtofarad between them moves the switching point by about a millivolt.
set channels {
    bottom {nb|na decb DEC}
    low    {VSS VDD CMPCK rstb|setb DEC|decb}
    high   {VSS VDD ng2 ng1 tailg rstb|setb ckb - out1|out2}
    supply {tailr out1|out2 - p1 p2 - VMID vrn}
    pair   {p2 p1 - - VMID vrn}
    top    {p1 p2}
}
set spine_left  {VMID}
set spine_right {vrn}

# columns: net, place in whole pitches, offset from it
set columns {
    out1 0 -0.44
    rstb -4 0  setb 3 0
    DEC -0.5 0  decb 0.5 0
    p1 -1 -1.505  p2 1 1.505
}

# DEVICES
# row, place, name, kind, w, l, source, drain, gate. The NAND3 row stands at whole
# pitches, the other rows at half pitches. Sources are on the left strip, except
# on the right half of the core, which mirrors the left. No two PMOS stand side by
# side but at the right end of the core, where one n-well covers them.
set n_lvt sky130_fd_pr__nfet_01v8_lvt
set p_lvt sky130_fd_pr__pfet_01v8_lvt
set nfet  sky130_fd_pr__nfet_01v8
set pfet  sky130_fd_pr__pfet_01v8
set table {
    latch -5 xmlb1 pfet 0.7 0.15 VDD decb rstb
    latch -4 xmlb3 nfet 0.42 0.15 nb decb rstb
    latch -3 xmlb2 pfet 0.42 0.15 VDD decb DEC
    latch -2 xmlb4 nfet 0.42 0.15 VSS nb DEC
    latch 1 xmla4 nfet 0.6 0.15 VSS na decb
    latch 2 xmla2 pfet 0.42 0.15 VDD DEC decb
    latch 3 xmla3 nfet 0.6 0.15 na DEC setb
    latch 4 xmla1 pfet 0.42 0.15 VDD DEC setb
    gate -3 xmckp pfet 0.42 0.15 VDD ckb CMPCK
    gate -2 xmckn nfet 0.42 0.15 VSS ckb CMPCK
    gate -1 xmg3 pfet 0.7 0.15 VDD tailg rstb
    gate 0 xmg6 nfet 0.84 0.15 VSS ng2 rstb
    gate 1 xmg1 pfet 0.7 0.15 VDD tailg CMPCK
    gate 2 xmg5 nfet 0.84 0.15 ng2 ng1 setb
    gate 4 xmg4 nfet 0.84 0.15 ng1 tailg CMPCK
    gate 5 xmg2 pfet 0.7 0.15 VDD tailg setb
    core -5 xms2p pfet 0.42 0.15 VDD rstb out1
    core -4 xms2n nfet 0.84 0.15 VSS rstb out1
    core -3 xmr1 nfet 0.42 0.15 VSS out1 ckb
    core -2 xmp1 p_lvt 1.5 0.35 p1 out1 out2
    core -1 xmn1 n_lvt 0.42 0.15 VSS out1 out2
    core 0 xmn2 n_lvt 0.42 0.15 VSS out2 out1
    core 1 xmp2 p_lvt 1.5 0.35 p2 out2 out1
    core 2 xmr2 nfet 0.42 0.15 VSS out2 ckb
    core 3 xms1n nfet 0.84 0.15 VSS setb out2
    core 4 xms1p pfet 0.42 0.15 VDD setb out2
    core 5 xmt_a pfet 2 0.15 VDD tailr tailg
    core 6 xmt_b pfet 2 0.15 VDD tailr tailg
}
set flipped {xmlb1 xmlb3 xmlb2 xmlb4 xmla4 xmla2 xmla3 xmla1 xms2p xms2n xms1n xms1p}

# ROWS AND CHANNELS
# bottom to top: channel, row, channel, ...
set row_height {latch 2.27 gate 2.41 core 3.66 pair1 3.0 pair2 3.0}
set channel_up {latch low gate high core supply pair1 pair pair2 top}
set channel_down {latch bottom gate low core high pair1 supply pair2 pair}
set tie_way {latch up gate down core down}
set y 64.0
foreach item {bottom latch low gate high core supply pair1 pair pair2 top} {
    if {[dict exists $channels $item]} {
        set y [expr {$y + 0.5}]
        foreach entry [dict get $channels $item] {
            foreach net [split $entry |] {
                set track_y($item,$net) [expr {$y + 0.17}]
                set track_x($item,$net) {}
            }
            set y [expr {$y + ($item in {bottom low} ? $logic_pitch : $track_pitch)}]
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
# Every device has its guard ring on a piece of rail of its own, which a stub
# takes to the VDD or VSS track of the channel named in tie_way. A flipped device
# uses its upper gate pad and takes its drain and source down, so that a gate can
# meet its input in the channel above and its output in the channel below.
proc device_x {row place} {
    global pitch
    set x [expr {($row eq "gate" ? $place : $place + 0.5) * $pitch}]
    expr {abs($x) < 1e-9 ? 0 : $x}
}

# stubs that enter each channel, so that a tie can keep clear of them
foreach {net place offset} $columns {
    foreach key [array names track_y *,$net] {
        lappend crowd([lindex [split $key ,] 0]) [expr {$place * $pitch + $offset}]
    }
}
lappend crowd(high) 0.44
lappend crowd(supply) 0.44
foreach {row place name kind w l source drain gate} $table {
    set x [device_x $row $place]
    set side [expr {$row eq "core" && $place >= 0 ? 1 : -1}]
    set sd [expr {$l / 2.0 + 0.145}]
    set turned [expr {$name in $flipped}]
    set way_sd [dict get [expr {$turned ? $channel_down : $channel_up}] $row]
    set way_gate [dict get [expr {$turned ? $channel_up : $channel_down}] $row]
    lappend crowd($way_gate) $x
    if {$source ni {VDD VSS}} {lappend crowd($way_sd) [expr {$x + $side * $sd}]}
    if {$drain ni {VDD VSS}} {lappend crowd($way_sd) [expr {$x - $side * $sd}]}
}

foreach {row place name kind w l source drain gate} $table {
    set kind [set $kind]
    set x [device_x $row $place]
    set y_base $base($row)
    set height [mos $name $kind $x $y_base $w $l]
    set y_mid [expr {$y_base + $height / 2.0}]
    set sd [expr {$l / 2.0 + 0.145}]
    set ring [expr {$l / 2.0 + 0.715}]
    set side [expr {$row eq "core" && $place >= 0 ? 1 : -1}]
    set turned [expr {$name in $flipped}]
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
        stub [expr {$turned ? $down : $up}] $net $x_strip $y_mid
    }

    # gate pads: the one in use gets a via, the other is grown to the metal 1 minimum area
    set y_low [expr {$y_base + $gate_rise}]
    set y_top [expr {$y_base + $height - $gate_rise}]
    if {$turned} {
        set y_via [expr {$y_top + 0.04}]
        rect m1 [expr {$x - 0.145}] [expr {$y_top - 0.115}] [expr {$x + 0.145}] [expr {$y_via + 0.17}]
        via1 $x $y_via
        stub $up $gate $x $y_via
        rect m1 [expr {$x - 0.145}] [expr {$y_low - 0.2}] [expr {$x + 0.145}] [expr {$y_low + 0.115}]
    } else {
        set y_via [expr {$y_low - 0.04}]
        rect m1 [expr {$x - 0.145}] [expr {$y_via - 0.17}] [expr {$x + 0.145}] [expr {$y_low + 0.115}]
        via1 $x $y_via
        stub $down $gate $x $y_via
        rect m1 [expr {$x - 0.145}] [expr {$y_top - 0.115}] [expr {$x + 0.145}] [expr {$y_top + 0.2}]
    }

    # guard ring onto its rail and the rail to a supply track, clear of other stubs
    set tie_up [expr {[dict get $tie_way $row] eq "up"}]
    set y_rail [expr {$tie_up ? $y_base + $height : $y_base}]
    set channel [expr {$tie_up ? $up : $down}]
    foreach dx {-0.45 0.45} {
        set xc [expr {$x + $dx}]
        rect mcon [expr {$xc - 0.085}] [expr {$y_rail - 0.085}] [expr {$xc + 0.085}] [expr {$y_rail + 0.085}]
    }
    hwire m1 [expr {$x - $ring}] [expr {$x + $ring}] $y_rail
    set best -1
    foreach x_try [list [expr {$x + $side * 0.45}] [expr {$x - $side * 0.45}]] {
        set clear 10.0
        foreach x_other $crowd($channel) {
            if {abs($x_other - $x) < 1e-6} continue
            set clear [expr {min($clear, abs($x_try - $x_other))}]
        }
        if {$clear > $best + 0.01} {
            set best $clear
            set x_tie $x_try
        }
        if {$clear >= 0.5} break
    }
    if {$best < 0.5} {puts "WARNING: tie of $name is $best um from a stub"}
    lappend crowd($channel) $x_tie
    via1 $x_tie $y_rail
    stub $channel [expr {[string match *nfet* $kind] ? "VSS" : "VDD"}] $x_tie $y_rail
}

# The tail switch and xms1p stand closer than the n-well spacing, so one well
# covers all three
rect nwell [expr {[device_x core 4] - 1.055}] [expr {$base(core) - 0.265}] [expr {[device_x core 6] + 1.055}] [expr {$base(core) + 2.345}]
rect nwell [expr {[device_x core 5] - 1.055}] [expr {$base(core) - 0.265}] [expr {[device_x core 6] + 1.055}] [expr {$base(core) + 3.925}]

# RAILS
# metal 1 over the lower guard rings of the pair and one n-well over it. The left
# end comes down to the VDD tracks of the logic channels.
set rail_x1 [expr {-8 * $pitch - 1.4}]
set rail_x2 [expr {3.5 * $pair_pitch + $pair_ring + 0.6}]
foreach row {pair1 pair2} {
    hwire m1 $rail_x1 $rail_x2 $base($row)
}
set vdd_top [expr {$base(pair2) + 0.15}]
vwire m1 $rail_x1 [expr {$track_y(low,VDD) - 0.2}] $vdd_top
vwire m1 $rail_x2 [expr {$base(pair1) - 0.15}] $vdd_top
rect nwell [expr {$rail_x1 - 0.2}] [expr {$base(pair1) - 0.3}] [expr {$rail_x2 + 0.2}] [expr {$base(pair2) + 3.3}]

# TAIL
# The tail never leaves the pair rows: a minimum metal 3 strap runs over each row's
# source strips, and both straps end in the gap right of the last pair unit. XRT
# stands there in the supply channel, right above the tail switch in the core.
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
stub supply tailr $xrt_x $head_down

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
foreach channel {low high} {
    lappend track_x($channel,VSS) [expr {$cell_x1 + 0.25}]
    lappend track_x($channel,VDD) $rail_x1
}
set dec_x [expr {[tcl::mathfunc::min {*}$track_x(low,DEC)] - 0.6}]
lappend track_x(low,DEC) $dec_x
set ck_x [expr {[tcl::mathfunc::max {*}$track_x(low,CMPCK)] + 0.6}]
lappend track_x(low,CMPCK) $ck_x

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

# supply tracks down to the ring and the VDD rail
foreach channel {low high} {
    stack [expr {$cell_x1 + 0.25}] $track_y($channel,VSS) 1 3
    via2 $rail_x1 $track_y($channel,VDD)
    via1 $rail_x1 $track_y($channel,VDD)
}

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
set ck_y $track_y(low,CMPCK)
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
    set keys [lsort [array names track_y *,$net]]
    set key [lindex $keys 0]
    foreach other $keys {
        if {[llength $track_x($other)] > [llength $track_x($key)]} {set key $other}
    }
    set x [expr {[tcl::mathfunc::min {*}$track_x($key)] + 0.1}]
    box [um $x] [um [expr {$track_y($key) - 0.1}]] [um [expr {$x + 0.2}]] [um [expr {$track_y($key) + 0.1}]]
    label $net c metal3
}

select top cell
save vbb_cmp
gds write vbb_cmp
quit -noprompt
