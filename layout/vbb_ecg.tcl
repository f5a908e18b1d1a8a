# SIZES
set aux_w        16     ;# cap_mim_m3_1, Q1 to NC and Q2 to ND
set switch_w     1      ;# pfet_01v8, thin pull-up switch
set switch_l     0.15
set cascode_w    1      ;# pfet_g5v0d10v5
set cascode_l    0.5
set pulldown_w   1.5    ;# nfet_g5v0d10v5 in its own p-well
set pulldown_l   0.5
set latch_w      2      ;# pfet_01v8_hvt, n-well on VSS
set latch_l      0.15

# KIT SPACINGS
set plate_in     0.2    ;# bottom plate around the MIM, MIM around the top plate
set plate_via    1.66   ;# bottom plate beyond the MIM on its via side
set dnw_space    4.5    ;# deep n-well to an n-well on another net
set dnw_margin   1.5    ;# p-well hole inside the deep n-well edge (1.03 at least)
set mv_to_nwell  0.9    ;# thick-oxide tap to the n-well around its hole
set column_x     2.8    ;# inverter A left of the axis, B mirrored
set nwell_space  1.27   ;# between n-wells on different nets

# HELPERS
source [file join [file dirname [info script]] draw.tcl]

# Top plate of a unit whose bottom plate starts at x
proc plate_x1 {size x flipped} {
    global plate_in plate_via
    expr {$x + ($flipped ? $plate_via : $plate_in) + $plate_in}
}

proc hwire {layer x1 x2 y {width 0.3}} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $width / 2.0}] [expr {max($x1, $x2)}] [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    rect $layer [expr {$x - $width / 2.0}] [expr {min($y1, $y2)}] [expr {$x + $width / 2.0}] [expr {max($y1, $y2)}]
}

# Metal 1 to metal 2 on a device's source or drain strip
proc drop {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.3}] [expr {$x + 0.16}] [expr {$y + 0.3}]
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

drc off
snap internal
cellname rename (UNNAMED) vbb_ecg

# GENERATOR GEOMETRY
# strip and pad offsets of the kit's single-finger devices, from the centre
set sd_switch [expr {$switch_l / 2.0 + 0.145}]
set sd_thick  [expr {$cascode_l / 2.0 + 0.145}]
set sd_latch  [expr {$latch_l / 2.0 + 0.145}]
set switch_gate  [expr {$switch_w / 2.0 + 0.32}]
set cascode_gate [expr {$cascode_w / 2.0 + 0.32}]
set pulldown_gate [expr {$pulldown_w / 2.0 + 0.275}]
set latch_gate   [expr {$latch_w / 2.0 + 0.32}]
set switch_ring  [expr {$switch_l / 2.0 + 0.715}]
set cascode_ring [expr {$cascode_l / 2.0 + 0.815}]
set pulldown_ring [expr {$pulldown_l / 2.0 + 0.815}]
set latch_ring   [expr {$latch_l / 2.0 + 0.715}]

# PLAN
# One thin row (switches on VDD inside, latch on VSS outside) lies below the deep
# n-well, which holds the cascodes under the pull-downs. The cascodes make that
# n-well a thick-oxide well, which may hold no thin device, so the switches
# cannot share it.
set row_y 0
set switch_well [expr {$switch_w / 2.0 + 1.095}]
set latch_well [expr {$latch_w / 2.0 + 1.095}]
set row_well [expr {max($switch_well, $latch_well)}]
set switch_half [expr {$column_x + $switch_ring + 0.265}]
set latch_x [expr {$switch_half + $nwell_space + $latch_ring + 0.265 + 0.03}]
set dnw_y1 [expr {$row_y + $row_well + $dnw_space}]
set nwell_y1 [expr {$dnw_y1 - 0.4}]
set cascode_guard [expr {$cascode_w / 2.0 + 1.155}]
set cascode_y [expr {$nwell_y1 + 1.2 + $cascode_guard}]
set hole_hx [expr {$pulldown_ring + 0.145 + $mv_to_nwell}]
set hole_hy [expr {$pulldown_w / 2.0 + 0.965 + 0.145 + $mv_to_nwell}]
set pulldown_y [expr {$cascode_y + $cascode_guard + 0.4 + $hole_hy}]
set dnw_y2 [expr {$pulldown_y + $hole_hy + $dnw_margin}]
set nwell_y2 [expr {$dnw_y2 + 0.4}]
set dnw_x [expr {$column_x + $hole_hx + $dnw_margin}]
set nwell_x [expr {$dnw_x + 0.4}]

# crossings of NC and ND and the top-plate taps, between the thin row and the deep n-well
set cross_d [expr {$row_y + $row_well + 1.2}]
set cross_c [expr {$cross_d + 1.0}]
set plate_y [expr {$cross_c + 1.0}]

# WELLS
rect nwell -$nwell_x $nwell_y1 $nwell_x $nwell_y2
foreach side {-1 1} {
    set c [expr {$side * $column_x}]
    box [um [expr {$c - $hole_hx}]] [um [expr {$pulldown_y - $hole_hy}]] [um [expr {$c + $hole_hx}]] [um [expr {$pulldown_y + $hole_hy}]]
    erase nwell
}
rect dnwell -$dnw_x $dnw_y1 $dnw_x $dnw_y2
tap_ring mvnsubdiff mvnsc [expr {0.4 - $nwell_x}] [expr {$nwell_y1 + 0.4}] [expr {$nwell_x - 0.4}] [expr {$nwell_y2 - 0.4}]
rect nwell -$switch_half [expr {$row_y - $switch_well}] $switch_half [expr {$row_y + $switch_well}]

# DEVICES
set thin [list nf 1 guard 1 topc 1 botc 1]
foreach side {-1 1} a {a b} latch {xmlc xmld} {
    set c [expr {$side * $column_x}]
    device xms$a sky130_fd_pr__pfet_01v8 $c $row_y w $switch_w l $switch_l {*}$thin
    device xmc$a sky130_fd_pr__pfet_g5v0d10v5 $c $cascode_y w $cascode_w l $cascode_l {*}$thin
    device xmn$a sky130_fd_pr__nfet_g5v0d10v5 $c $pulldown_y w $pulldown_w l $pulldown_l {*}$thin
    device $latch sky130_fd_pr__pfet_01v8_hvt [expr {$side * $latch_x}] $row_y w $latch_w l $latch_l {*}$thin
}

# AUXILIARY CAPACITORS
# bottom-plate via strips face outwards, away from the top-plate taps
set aux_m3 [expr {$aux_w + $plate_in + $plate_via}]
set aux_x [expr {max($nwell_x, $latch_x + $latch_ring + 0.265) + 0.5}]
set aux_y [expr {$row_y - $row_well}]
mim xcac $aux_w [expr {-$aux_x - $aux_m3}] $aux_y 1
mim xcad $aux_w $aux_x $aux_y 0

# VSS SUBSTRATE RING
set cell_x [expr {$aux_x + $aux_m3 + 1.0}]
set cell_y1 [expr {$aux_y - 1.2}]
set cell_y2 [expr {max($nwell_y2, $aux_y + $aux_w + 2 * $plate_in) + 1.0}]
tap_ring psubdiff psc -$cell_x $cell_y1 $cell_x $cell_y2

# INVERTERS AND LATCH
# A drives NA from VDD or NC, B is its mirror image. Vertical lines on metal 2,
# from the axis outwards: output, switch node, own latch node, input, other latch node.
foreach side {-1 1} in {IA IB} out {NA NB} own {NC ND} mid {mida midb} bottom {Q1 Q2} index {1 2} {
    set c [expr {$side * $column_x}]
    set x_out   [expr {$c - $side * $sd_thick}]
    set x_mid   [expr {$c + $side * $sd_thick}]
    set x_own   [expr {$c + $side * 1.45}]
    set x_in    [expr {$c + $side * 2.2}]
    set x_other [expr {$c + $side * 2.75}]
    set x_latch [expr {$side * $latch_x}]

    # input to the switch and pull-down gates
    set y_switch [expr {$row_y + $switch_gate}]
    set y_pulldown [expr {$pulldown_y + $pulldown_gate}]
    hwire m1 $c $x_in $y_switch 0.23
    hwire m1 $c $x_in $y_pulldown 0.23
    drop $x_in $y_switch
    drop $x_in $y_pulldown
    vwire m2 $x_in $y_switch $y_pulldown
    pin $in metal2 [expr {$x_in - 0.15}] [expr {$plate_y + 0.5}] [expr {$x_in + 0.15}] [expr {$plate_y + 0.8}] $index

    # switch node between the thin switch and the cascode
    drop [expr {$c + $side * $sd_switch}] $row_y
    drop $x_mid $cascode_y
    vwire m2 $x_mid $row_y $cascode_y
    box [um [expr {$x_mid - 0.15}]] [um [expr {$plate_y + 0.5}]] [um [expr {$x_mid + 0.15}]] [um [expr {$plate_y + 0.8}]]
    label $mid c metal2

    # output
    drop $x_out $cascode_y
    drop $x_out $pulldown_y
    vwire m2 $x_out $cascode_y $pulldown_y
    pin $out metal2 [expr {$x_out - 0.15}] [expr {$pulldown_y - 0.3}] [expr {$x_out + 0.15}] [expr {$pulldown_y + 0.3}] [expr {4 + $index}]

    # own latch node: pull-down source and p-well, latch drain, top plate
    set ring_x [expr {$c + $side * $pulldown_ring}]
    set y_bar [expr {$pulldown_y - $pulldown_w / 2.0 + 0.15}]
    hwire m1 $x_mid $x_own $y_bar
    rect mcon [expr {$ring_x - 0.085}] [expr {$y_bar - 0.085}] [expr {$ring_x + 0.085}] [expr {$y_bar + 0.085}]
    drop $x_own $y_bar
    set x_drain [expr {$x_latch - $side * $sd_latch}]
    drop $x_drain $row_y
    vwire m2 $x_own $y_bar $row_y
    hwire m2 $x_own $x_drain $row_y
    stack $x_own $plate_y 2 4
    set plate_edge [expr {$side * ($aux_x + $plate_in * 2)}]
    hwire m4 $x_own [expr {$plate_edge + $side * 0.8}] $plate_y 0.8
    pin $own metal2 [expr {$x_own - 0.15}] [expr {$cascode_y - 0.3}] [expr {$x_own + 0.15}] [expr {$cascode_y + 0.3}] [expr {6 + $index}]

    # other latch node: cascode and latch gates
    set y_cascode [expr {$cascode_y - $cascode_gate}]
    set y_latch [expr {$row_y + $latch_gate}]
    hwire m1 $c $x_other $y_cascode 0.23
    hwire m1 $x_latch $x_other $y_latch 0.23
    drop $x_other $y_cascode
    drop $x_other $y_latch
    vwire m2 $x_other $y_cascode $y_latch

    # crossing to the other side's gates, on metal 3 over the VDD axis
    set y_cross [expr {$side < 0 ? $cross_c : $cross_d}]
    set x_far [expr {-$side * ($column_x + 2.75)}]
    stack $x_own $y_cross 2 3
    stack $x_far $y_cross 2 3
    hwire m3 $x_own $x_far $y_cross

    # VDD: switch source, switch and cascode n-well taps
    set y_source [expr {$row_y - $switch_w / 2.0 + 0.15}]
    set switch_tap [expr {$c - $side * $switch_ring}]
    hwire m1 [expr {$c - $side * $sd_switch + $side * 0.115}] 0 $y_source
    rect mcon [expr {$switch_tap - 0.085}] [expr {$y_source - 0.085}] [expr {$switch_tap + 0.085}] [expr {$y_source + 0.085}]
    set cascode_tap [expr {$c - $side * $cascode_ring}]
    hwire m1 [expr {$cascode_tap + $side * 0.115}] 0 $cascode_y
    rect mcon [expr {$cascode_tap - 0.085}] [expr {$cascode_y - 0.085}] [expr {$cascode_tap + 0.085}] [expr {$cascode_y + 0.085}]

    # VSS: latch source and n-well tap
    set y_source [expr {$row_y - $latch_w / 2.0 + 0.15}]
    set latch_tap [expr {$x_latch + $side * $latch_ring}]
    hwire m1 [expr {$x_latch + $side * $sd_latch - $side * 0.115}] [expr {$latch_tap + $side * 0.115}] $y_source
    rect mcon [expr {$latch_tap - 0.085}] [expr {$y_source - 0.085}] [expr {$latch_tap + 0.085}] [expr {$y_source + 0.085}]
    vwire m1 $latch_tap $y_source [expr {$cell_y1 + 0.2}]

    # unused lower gate pads of the thin devices, grown to the metal 1 minimum area
    foreach x [list $c $x_latch] gate [list $switch_gate $latch_gate] {
        set y [expr {$row_y - $gate}]
        rect m1 [expr {$x - 0.145}] [expr {$y - 0.265}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    }

    # bottom plate
    set bx [expr {$side < 0 ? -$aux_x - $aux_m3 / 2.0 : $aux_x + $aux_m3 / 2.0}]
    pin $bottom metal3 [expr {$bx - 0.5}] $aux_y [expr {$bx + 0.5}] [expr {$aux_y + 0.15}] [expr {2 + $index}]
}

# SUPPLY PINS
vwire m1 0 [expr {$row_y - $switch_w / 2.0}] $cascode_y 0.4
pin VDD metal1 -0.2 [expr {$cross_c - 0.15}] 0.2 [expr {$cross_c + 0.15}] 9
pin VSS metal1 [expr {0.09 - $cell_x}] [expr {$cell_y1 + 0.09}] [expr {0.42 - $cell_x}] [expr {$cell_y1 + 0.42}] 10

select top cell
save vbb_ecg
gds write vbb_ecg
quit -noprompt
