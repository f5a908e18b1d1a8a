# SIZES
set flying_w     27.2   ;# cap_mim_m3_1, two units a branch
set reservoir_w  28.8   ;# cap_mim_m3_1 under cap_mim_m3_2, twelve pairs
set reservoir_rows 3    ;# odd, two columns a side
set transfer_w   2.2    ;# nfet_g5v0d10v5
set transfer_l   0.5
set discharge_w  4.2    ;# pfet_01v8
set discharge_l  0.15

# KIT SPACINGS
set plate_gap    0.44   ;# plain bottom-plate edges facing, 0.84 between MIMs
set plate_in     0.2    ;# bottom plate around the MIM, MIM around the top plate
set plate_via    1.66   ;# bottom plate beyond the MIM on its via side
set dnw_space    4.5    ;# deep n-well to an n-well on another net
set ring_nwell   1.5    ;# n-well ring over the deep n-well edge (1.43 at least)
set mv_to_nwell  0.9    ;# thick-oxide tap to a thin-oxide n-well
set hv_split     0.2    ;# keeps the transfer sources' HV implants apart
set mim_gap      0.84   ;# capm or capm2 edges facing (capm.2a, cap2m.2a)
set upper_keep   1.34   ;# capm2 to metal 4 on another net (cap2m.11 in Magic)
set upper_via    2.4    ;# capm2 edge to the middle of its via strip
set upper_m4     3.09   ;# capm2 edge to the end of its bottom plate, via side
set lower_end    1.38   ;# generator's end_spacing: lower via strip at upper_keep
set lower_strip  0.48   ;# lower via strip on metal 4
set via4_land    1.18   ;# via4 with its metal 4 enclosure

# HELPERS
source [file join [file dirname [info script]] draw.tcl]

# Reservoir unit centred at x y, turned by Magic's orientation commands
proc unit {name kind x y params turns} {
    global reservoir_w
    box 0um 0um 0um 0um
    magic::gencell sky130::$kind $name w $reservoir_w l $reservoir_w nx 1 ny 1 {*}$params
    select top cell
    edit
    select cell $name
    foreach turn $turns {eval $turn}
    lassign [instance list abutment] x1 y1 x2 y2
    shift $name [expr {$x - ($x1 + $x2) / 400.0}] [expr {$y - ($y1 + $y2) / 400.0}]
}

drc off
snap internal
cellname rename (UNNAMED) vbb_pump

set flying_m3 [expr {$flying_w + $plate_in + $plate_via}]
set flying_h  [expr {$flying_w + 2 * $plate_in}]

# RESERVOIR
# Each cap_mim_m3_2 lies exactly over its cap_mim_m3_1, so its bottom plate
# merges with the lower top plate on VBB, and the lower bottom plates merge into
# one VSS sheet. The upper via strips (VBB) share the axis or face outwards. The
# lower units are turned so their via strips (VSS) run between rows, two rows
# sharing one. The bottom row's faces the substrate ring and carries the vias
# from the upper top plates down to VSS, away from the flying capacitors.
# The generator's own end_spacing (1.2) puts a lower via strip 1.16 um from the
# capm2 above it, so the lower units are drawn with lower_end instead.
set strip_gap [expr {2 * $upper_keep + $lower_strip}]
set row_y {}
set y $plate_in
for {set row 0} {$row < $reservoir_rows} {incr row} {
    lappend row_y $y
    set y [expr {$y + $reservoir_w + ($row % 2 ? $strip_gap : $mim_gap)}]
}
set res_y0 [lindex $row_y 0]
set res_top [expr {[lindex $row_y end] + $reservoir_w}]
set res_inner $upper_via
set res_outer [expr {$upper_via + 2 * $reservoir_w + $mim_gap}]

# Mirror images share their via strips, so the two strips' cuts coincide
set lower_up   {{clockwise 270}}
set lower_down {{clockwise 270} upsidedown}
foreach side {-1 1} {
    foreach outer {0 1} {
        set col [expr {$side < 0 ? 1 - $outer : 2 + $outer}]
        set x [expr {$side * ($upper_via + $reservoir_w / 2.0 + $outer * ($reservoir_w + $mim_gap))}]
        set upper_turns [expr {($side < 0) == $outer ? {sideways} : {}}]
        for {set row 0} {$row < $reservoir_rows} {incr row} {
            set index [expr {$col * $reservoir_rows + $row + 1}]
            set y [expr {[lindex $row_y $row] + $reservoir_w / 2.0}]
            unit xcr$index sky130_fd_pr__cap_mim_m3_1 $x $y [list end_spacing $lower_end] \
                [expr {$row % 2 ? $lower_up : $lower_down}]
            unit xcs$index sky130_fd_pr__cap_mim_m3_2 $x $y {} $upper_turns
        }
    }
}

# metal 4: VBB over each row, VSS strips and VBB bridges between rows
set m4_x [expr {$res_outer + $upper_m4}]
for {set row 0} {$row < $reservoir_rows} {incr row} {
    set y1 [lindex $row_y $row]
    set y2 [expr {$y1 + $reservoir_w}]
    rect m4 -$m4_x [expr {$y1 - 0.4}] $m4_x [expr {$y2 + 0.4}]
    if {$row == $reservoir_rows - 1} break
    set y3 [lindex $row_y [expr {$row + 1}]]
    if {$row % 2 == 0} {
        rect m4 -$m4_x $y2 $m4_x $y3
        continue
    }
    # joined lower strips, VBB bridges 0.4 um clear of them (met4.5b)
    foreach side {-1 1} {
        rect m4 [expr {$side * ($res_outer + 0.14)}] [expr {$y2 + $upper_keep}] [expr {$side * ($res_inner - 0.14)}] [expr {$y2 + $upper_keep + $lower_strip}]
        rect m4 [expr {$side * ($res_outer + 0.54)}] $y2 [expr {$side * $m4_x}] $y3
    }
    rect m4 [expr {0.54 - $res_inner}] $y2 [expr {$res_inner - 0.54}] $y3
}

# metal 5: VBB walls over the upper via strips, VSS over the top plates
foreach x [list [expr {-$res_outer - $upper_via}] 0 [expr {$res_outer + $upper_via}]] {
    rect m5 [expr {$x - 0.8}] $res_y0 [expr {$x + 0.8}] $res_top
}
set land_y2 [expr {$res_y0 - $upper_keep}]
set land_y1 [expr {$land_y2 - $via4_land}]
foreach side {-1 1} {
    rect m4 [expr {$side * ($res_outer + 0.14)}] $land_y1 [expr {$side * ($res_inner - 0.14)}] $land_y2
    rect via4 [expr {$side * ($res_outer - 0.2)}] $land_y1 [expr {$side * ($res_inner + 0.2)}] $land_y2
    rect m5 [expr {$side * ($res_outer - 0.08)}] [expr {$land_y1 - 0.12}] [expr {$side * ($res_inner + 0.08)}] [expr {$res_top - 0.08}]
}

# metal 3: the VSS sheet from the bottom row's via strips
set res_x0 [expr {-$res_outer - $plate_in}]
set sheet_y0 [expr {$land_y2 - $lower_strip - 0.02}]
rect m3 $res_x0 $sheet_y0 [expr {-$res_x0}] [expr {$res_top + $plate_in}]

# DEVICE PLAN
# The devices sit on the axis between the two branches' flying capacitors: the
# transfer pair in its deep n-well at the top edge, the discharge pair below it
# at the deep n-well spacing.
set tr_ring [expr {$transfer_w / 2.0 + 0.965}]   ;# guard ring centre line
set tr_half [expr {$transfer_l / 2.0 + 0.815 + $hv_split}]
set well_in [expr {$tr_ring + 0.145 + $mv_to_nwell}]
set ring_half_y [expr {$well_in + $ring_nwell}]
set ring_half_x [expr {2 * $tr_half - $hv_split + 0.145 + $mv_to_nwell + $ring_nwell}]
set sd [expr {$transfer_l / 2.0 + 0.145}]
set dis_ring_x [expr {$discharge_l / 2.0 + 0.715}]
set dis_ring_y [expr {$discharge_w / 2.0 + 0.83}]
set dis_well_y [expr {$discharge_w / 2.0 + 1.095}]
set dis_sd [expr {$discharge_l / 2.0 + 0.145}]
set dis_x [expr {$dis_ring_x + 0.51}]
set axis_gap [expr {$ring_half_x + 0.125}]

# FLYING CAPACITORS
# E on the left, F mirrored on the right. The inner unit turns its plain edge to
# the devices and its via strip to the outer unit, whose top plate it reaches
# over the strip's end. The reservoir's VBB plates keep 1.5 um clear of them,
# because every fF from P1 or E to VBB is switched each period.
set fly_y0 [expr {$res_top + 0.4 + 1.5}]
set fly_y1 [expr {$fly_y0 + $flying_h}]
foreach side {-1 1} branch {e f} {
    set inner_x [expr {$side < 0 ? -$axis_gap - $flying_m3 : $axis_gap}]
    set outer_x [expr {$side < 0 ? $inner_x - $plate_gap - $flying_m3 : $inner_x + $flying_m3 + $plate_gap}]
    mim xc${branch}1 $flying_w $inner_x $fly_y0 [expr {$side < 0}]
    mim xc${branch}2 $flying_w $outer_x $fly_y0 [expr {$side < 0}]

    # bottom plates
    set gx1 [expr {$side < 0 ? $inner_x - $plate_gap : $inner_x + $flying_m3}]
    rect m3 $gx1 $fly_y0 [expr {$gx1 + $plate_gap}] $fly_y1

    # top plates, joined above the inner unit's via strip
    set strip [expr {$side < 0 ? $inner_x + $plate_via / 2.0 : $inner_x + $flying_m3 - $plate_via / 2.0}]
    set x1 [expr {$strip - $side * ($plate_via / 2.0 + $plate_gap + 1.0)}]
    set x2 [expr {$strip + $side * ($plate_via / 2.0 + 1.0)}]
    rect m4 [expr {min($x1, $x2)}] [expr {$fly_y1 + 0.4}] [expr {max($x1, $x2)}] [expr {$fly_y1 + 1.0}]
    rect m4 [expr {$x1 - 0.4}] [expr {$fly_y1 - 1.5}] [expr {$x1 + 0.4}] [expr {$fly_y1 + 1.0}]
    rect m4 [expr {$x2 - 0.4}] [expr {$fly_y1 - 1.5}] [expr {$x2 + 0.4}] [expr {$fly_y1 + 1.0}]
}

# VSS SUBSTRATE RING
set cell_x [expr {max($res_outer + $upper_via + 0.8, $axis_gap + 2 * $flying_m3 + $plate_gap + 1.0)}]
set cell_y1 [expr {$land_y1 - 0.12}]
set cell_y2 [expr {$fly_y1 + 1.5}]
tap_ring psubdiff psc -$cell_x $cell_y1 $cell_x $cell_y2
# reservoir bottom plates down to the ring
rect m3 [expr {$res_x0 + 1}] [expr {$cell_y1 + 0.07}] [expr {-$res_x0 - 1}] [expr {$sheet_y0 + 0.5}]
rect m2 [expr {$res_x0 + 1}] [expr {$cell_y1 + 0.08}] [expr {-$res_x0 - 1}] [expr {$cell_y1 + 0.44}]
rect via1 [expr {$res_x0 + 1.2}] [expr {$cell_y1 + 0.12}] [expr {-$res_x0 - 1.2}] [expr {$cell_y1 + 0.38}]
rect via2 [expr {$res_x0 + 1.2}] [expr {$cell_y1 + 0.12}] [expr {-$res_x0 - 1.2}] [expr {$cell_y1 + 0.40}]

# TRANSFER PAIR
# one isolated p-well on VBB in the deep n-well, guard rings shared on the axis
set ny2 [expr {$cell_y2 - 1.0}]
set y [expr {$ny2 - $ring_half_y}]
set ny1 [expr {$y - $ring_half_y}]
set params [list w $transfer_w l $transfer_l nf 1 guard 1 topc 1 botc 1]
device xmte sky130_fd_pr__nfet_g5v0d10v5 -$tr_half $y {*}$params
device xmtf sky130_fd_pr__nfet_g5v0d10v5 $tr_half $y {*}$params

# sources and the shared tap on VBB, down the axis to the bus
set bar_y [expr {$y - $transfer_w / 2.0 + 0.15}]
rect m1 [expr {-$tr_half + $sd - 0.115}] [expr {$bar_y - 0.15}] [expr {$tr_half - $sd + 0.115}] [expr {$bar_y + 0.15}]
rect mvpsubdiff -$hv_split [expr {$y - $tr_ring - 0.145}] $hv_split [expr {$y + $tr_ring + 0.145}]
rect li [expr {-$hv_split - 0.085}] [expr {$y - $tr_ring - 0.085}] [expr {$hv_split + 0.085}] [expr {$y + $tr_ring + 0.085}]
rect mcon -0.085 [expr {$bar_y - 0.085}] 0.085 [expr {$bar_y + 0.085}]
stack 0 $bar_y 1 4
rect m4 -0.4 $res_top 0.4 $bar_y

# n-well ring on VDD and the deep n-well
set nx1 [expr {-$ring_half_x}]; set nx2 $ring_half_x
ring nwell $nx1 $ny1 $nx2 $ny2 $ring_nwell
rect dnwell [expr {$nx1 + 0.4}] [expr {$ny1 + 0.4}] [expr {$nx2 - 0.4}] [expr {$ny2 - 0.4}]
set inset [expr {($ring_nwell - 0.5) / 2.0}]
tap_ring nsubdiff nsc [expr {$nx1 + $inset}] [expr {$ny1 + $inset}] [expr {$nx2 - $inset}] [expr {$ny2 - $inset}]

# DISCHARGE PAIR
# one n-well on VSS, outside the deep n-well at its spacing; sources and taps
# go down the axis to the reservoir's bottom plates
set dis_y [expr {$ny1 + 0.4 - $dnw_space - $dis_well_y}]
set params [list w $discharge_w l $discharge_l nf 1 guard 1 topc 1 botc 1]
device xmde sky130_fd_pr__pfet_01v8 -$dis_x $dis_y {*}$params
device xmdf sky130_fd_pr__pfet_01v8 $dis_x $dis_y {*}$params
rect nwell -$dis_x [expr {$dis_y - $dis_well_y}] $dis_x [expr {$dis_y + $dis_well_y}]
set vss_y [expr {$dis_y - $discharge_w / 2.0 + 0.15}]
set d_ring [expr {$dis_x - $dis_ring_x}]
rect m1 [expr {-$d_ring - 0.115}] [expr {$vss_y - 0.15}] [expr {$d_ring + 0.115}] [expr {$vss_y + 0.15}]
stack 0 $vss_y 1 2
set sheet_y [expr {$res_top - 1.0}]
rect m2 -0.2 $sheet_y 0.2 $vss_y
stack 0 $sheet_y 2 3

# BRANCHES
# left is E, right is F; each side is the mirror image of the other
foreach side {-1 1} node {E F} gate_t {NB NA} gate_d {ND NC} bottom {P1 P2} {
    set xt [expr {$side * $tr_half}]
    set xd [expr {$side * $dis_x}]

    # pump node: transfer drain, discharge drain (outer strip), top plates
    set t_drain [expr {$xt + $side * $sd}]
    set d_drain [expr {$xd + $side * $dis_sd}]
    set x_node [expr {($t_drain + $d_drain) / 2.0}]
    foreach x [list $t_drain $d_drain] yy [list $y $dis_y] {
        rect m1 [expr {$x - 0.16}] [expr {$yy - 0.3}] [expr {$x + 0.16}] [expr {$yy + 0.3}]
        rect via1 [expr {$x - 0.13}] [expr {$yy - 0.13}] [expr {$x + 0.13}] [expr {$yy + 0.13}]
        rect m2 [expr {min($x, $x_node) - 0.16}] [expr {$yy - 0.2}] [expr {max($x, $x_node) + 0.16}] [expr {$yy + 0.2}]
    }
    rect m2 [expr {$x_node - 0.16}] $dis_y [expr {$x_node + 0.16}] $y
    set e_y [expr {$ny1 - 1.0}]
    stack $x_node $e_y 2 4
    set plate [expr {$side * ($axis_gap + 2 * $plate_in + 0.8)}]
    rect m4 [expr {min($x_node, $plate)}] [expr {$e_y - 0.4}] [expr {max($x_node, $plate)}] [expr {$e_y + 0.4}]
    pin $node metal2 [expr {$x_node - 0.16}] [expr {$e_y - 1.4}] [expr {$x_node + 0.16}] [expr {$e_y - 1.0}] [expr {$side < 0 ? 7 : 8}]

    # transfer gate straight up to the top edge: NA and NB swing 2VDD
    set gate_y [expr {$y + $transfer_w / 2.0 + 0.275}]
    rect m1 [expr {$xt - 0.23}] $gate_y [expr {$xt + 0.23}] [expr {$y + $tr_ring + 0.6}]
    stack $xt [expr {$y + $tr_ring + 0.4}] 1 2
    rect m2 [expr {$xt - 0.2}] [expr {$y + $tr_ring + 0.4}] [expr {$xt + 0.2}] $cell_y2
    pin $gate_t metal2 [expr {$xt - 0.2}] [expr {$cell_y2 - 0.4}] [expr {$xt + 0.2}] $cell_y2 [expr {$side < 0 ? 4 : 3}]

    # discharge gate outwards and up past the transfer pair
    set dis_gate_y [expr {$dis_y + $discharge_w / 2.0 + 0.32}]
    set x_gate [expr {$side * 2.6}]
    rect m1 [expr {min($xd, $x_gate) - 0.145}] [expr {$dis_gate_y - 0.115}] [expr {max($xd, $x_gate) + 0.145}] [expr {$dis_gate_y + 0.115}]
    rect m1 [expr {$x_gate - 0.16}] [expr {$dis_gate_y - 0.3}] [expr {$x_gate + 0.16}] [expr {$dis_gate_y + 0.3}]
    rect via1 [expr {$x_gate - 0.13}] [expr {$dis_gate_y - 0.13}] [expr {$x_gate + 0.13}] [expr {$dis_gate_y + 0.13}]
    rect m2 [expr {$x_gate - 0.15}] [expr {$dis_gate_y - 0.3}] [expr {$x_gate + 0.15}] $cell_y2
    pin $gate_d metal2 [expr {$x_gate - 0.15}] [expr {$cell_y2 - 0.4}] [expr {$x_gate + 0.15}] $cell_y2 [expr {$side < 0 ? 6 : 5}]
    rect m1 [expr {$xd - 0.145}] [expr {2 * $dis_y - $dis_gate_y - 0.235}] [expr {$xd + 0.145}] [expr {2 * $dis_y - $dis_gate_y + 0.115}]

    # discharge source (inner strip) and n-well tap
    set d_source [expr {$xd - $side * $dis_sd}]
    set d_tap [expr {$side * $d_ring}]
    rect m1 [expr {min($d_source, $d_tap) - 0.115}] [expr {$vss_y - 0.15}] [expr {max($d_source, $d_tap) + 0.115}] [expr {$vss_y + 0.15}]
    rect mcon [expr {$d_tap - 0.085}] [expr {$dis_y - $discharge_w / 2.0 + 0.065}] [expr {$d_tap + 0.085}] [expr {$dis_y + $discharge_w / 2.0}]
    rect m1 [expr {$d_tap - 0.145}] [expr {$dis_y - $discharge_w / 2.0}] [expr {$d_tap + 0.145}] [expr {$dis_y + $discharge_w / 2.0 + 0.06}]

    # bottom plates
    set gx [expr {$side < 0 ? -$axis_gap - $flying_m3 - $plate_gap / 2.0 : $axis_gap + $flying_m3 + $plate_gap / 2.0}]
    pin $bottom metal3 [expr {$gx - 0.2}] [expr {$fly_y0 + 1}] [expr {$gx + 0.2}] [expr {$fly_y0 + 2}] [expr {$side < 0 ? 1 : 2}]
}

# SUPPLY AND WELL PINS
pin VBB metal4 -0.4 [expr {$res_top + 0.5}] 0.4 [expr {$res_top + 1.3}] 9
pin VDD metal1 [expr {$nx1 + $inset + 0.09}] [expr {$ny2 - $inset - 0.42}] [expr {$nx1 + $inset + 0.42}] [expr {$ny2 - $inset - 0.09}] 10
pin VSS metal1 [expr {-$cell_x + 0.09}] [expr {$cell_y1 + 0.09}] [expr {-$cell_x + 0.42}] [expr {$cell_y1 + 0.42}] 11

select top cell
save vbb_pump
gds write vbb_pump
quit -noprompt
