# SIZES
set unit_w       0.69   ;# res_xhigh_po, the comparator's VRN replica unit
set unit_l       158.5
set units        17     ;# dummy, 15 string units interleaved, dummy
set mim_w        16     ;# cap_mim_m3_1, every unit two to a row
set upper_l      15.32  ;# XCU, four units
set lower_l      14.02  ;# XCL, four units
set decouple_l   23.0   ;# XCD, eight units

# KIT SPACINGS
set pitch        1.17   ;# generator's own unit pitch, so the implants merge as in one array
set pad_y2       81.3   ;# outer end of a terminal pad on metal 1, from the row's centre line
set plate_in     0.2    ;# bottom plate around the MIM
set plate_via    1.66   ;# bottom plate beyond the MIM on its via side
set plate_gap    0.44   ;# bottom plates of one net, filled
set group_gap    2.0    ;# bottom plates of different nets (capm.2b, capm.11)
set row_to_mim   3.5

# HELPERS
source [file join [file dirname [info script]] draw.tcl]

proc unit_x {k} {
    global pitch
    expr {$k * $pitch}
}

drc off
snap internal
cellname rename (UNNAMED) vbb_div

# RESISTOR ROW
# Positions 1 to 15 alternate lower and upper units (L U L ... U L), so both
# strings have their centroid on position 8; 0 and 16 are dummies on VSS.
# The upper string runs 2 4 ... 14 from VREF to VMID, the lower 15 13 ... 1
# from VMID to VBB, each turning at the row's ends. With seven upper units
# VREF leaves the bottom of the row, while VMID and VBB stay at the top.
device xr sky130_fd_pr__res_xhigh_po_0p69 [unit_x 8] 0 w $unit_w l $unit_l nx $units guard 0
set via_y 80.25   ;# pad middle, on the 5 nm grid so that every cut keeps its size
set track_y [expr {$pad_y2 + 1.0}]

# upper links on metal 2 over the pads, lower links on metal 1 beyond them
foreach side {1 -1} links {{{2 4} {6 8} {10 12}} {{4 6} {8 10} {12 14}}} {
    foreach link $links {
        lassign $link a b
        set y [expr {$side * $via_y}]
        stack [unit_x $a] $y 1 2
        stack [unit_x $b] $y 1 2
        rect m2 [expr {[unit_x $a] - 0.2}] [expr {$y - 0.2}] [expr {[unit_x $b] + 0.2}] [expr {$y + 0.2}]
    }
}
foreach side {1 -1} links {{{3 5} {7 9} {11 13} {14 15}} {{1 3} {5 7} {9 11} {13 15}}} {
    foreach link $links {
        lassign $link a b
        set y1 [expr {$side * ($pad_y2 - 0.1)}]
        set y2 [expr {$side * ($track_y + 0.2)}]
        set y3 [expr {$side * ($track_y - 0.2)}]
        foreach k $link {
            rect m1 [expr {[unit_x $k] - 0.295}] [expr {min($y1, $y2)}] [expr {[unit_x $k] + 0.295}] [expr {max($y1, $y2)}]
        }
        rect m1 [expr {[unit_x $a] - 0.295}] [expr {min($y2, $y3)}] [expr {[unit_x $b] + 0.295}] [expr {max($y2, $y3)}]
    }
}

# MIM COLUMN
# From the top: XCU (VMID over VREF), XCL (VMID over VBB), XCD (VREF over VSS).
# Two units a row, via strips facing outwards, so the top plates of XCU and XCL
# form one VMID sheet on metal 4 that no strip crosses.
set col_x0 [expr {[unit_x [expr {$units - 1}]] + $unit_w / 2.0 + $row_to_mim}]
set col_w [expr {2 * ($mim_w + $plate_in + $plate_via) + $plate_gap}]
set col_x1 [expr {$col_x0 + $col_w}]
set col_mid [expr {($col_x0 + $col_x1) / 2.0}]
set cap_x0 [expr {$col_x0 + $plate_via}]
set cap_x1 [expr {$col_x1 - $plate_via}]

set y [expr {$pad_y2 - 1.3}]
set index 0
foreach group {xcu xcl xcd} length [list $upper_l $lower_l $decouple_l] rows {2 2 4} {
    set top($group) $y
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$y - $length - 2 * $plate_in}]
        mim_unit ${group}[incr index] $mim_w $length $col_x0 $y 1
        mim_unit ${group}[incr index] $mim_w $length [expr {$col_x1 - $mim_w - $plate_in - $plate_via}] $y 0
        if {$row < $rows - 1} {set y [expr {$y - $plate_gap}]}
    }
    set bottom($group) $y
    set index 0

    # one bottom plate for the group
    rect m3 $col_x0 $y $col_x1 $top($group)
    set y [expr {$y - $group_gap}]
}

# top plates, XCU with XCL on VMID and XCD on VREF
rect m4 $cap_x0 [expr {$bottom(xcl) + $plate_in}] $cap_x1 [expr {$top(xcu) - $plate_in}]
rect m4 $cap_x0 [expr {$bottom(xcd) + $plate_in}] $cap_x1 [expr {$top(xcd) - $plate_in}]

# VSS SUBSTRATE RING
set vref_x [expr {$col_x1 + 1.0}]
set vbb_x [expr {$col_x0 - 1.0}]
set cell_x1 -2.5
set cell_x2 [expr {$vref_x + 2.1}]
set cell_y [expr {$track_y + 3.5}]
tap_ring psubdiff psc $cell_x1 -$cell_y $cell_x2 $cell_y
set ring_m1 [expr {$cell_y - 0.25}]

# dummies, both ends to the ring
foreach k [list 0 [expr {$units - 1}]] {
    rect m1 [expr {[unit_x $k] - 0.295}] [expr {$pad_y2 - 0.1}] [expr {[unit_x $k] + 0.295}] $ring_m1
    rect m1 [expr {[unit_x $k] - 0.295}] -$ring_m1 [expr {[unit_x $k] + 0.295}] [expr {0.1 - $pad_y2}]
}

# XCD bottom plates down to the ring
set ring_y1 [expr {-$cell_y}]
rect m3 [expr {$col_x0 + 1}] [expr {$ring_y1 + 0.07}] [expr {$col_x1 - 1}] [expr {$bottom(xcd) + 0.5}]
rect m2 [expr {$col_x0 + 1}] [expr {$ring_y1 + 0.08}] [expr {$col_x1 - 1}] [expr {$ring_y1 + 0.44}]
rect via1 [expr {$col_x0 + 1.2}] [expr {$ring_y1 + 0.12}] [expr {$col_x1 - 1.2}] [expr {$ring_y1 + 0.38}]
rect via2 [expr {$col_x0 + 1.2}] [expr {$ring_y1 + 0.12}] [expr {$col_x1 - 1.2}] [expr {$ring_y1 + 0.40}]

# VMID
# pads 14 and 15 up to the top of the VMID sheet, the shortest route in the cell
set vmid_y [expr {$track_y}]
set vmid_x [expr {([unit_x 14] + [unit_x 15]) / 2.0}]
stack $vmid_x $vmid_y 1 4
rect m4 [expr {$vmid_x - 0.3}] [expr {$vmid_y - 0.3}] [expr {$col_mid + 0.3}] [expr {$vmid_y + 0.3}]
rect m4 [expr {$col_mid - 0.3}] [expr {$top(xcu) - $plate_in - 0.1}] [expr {$col_mid + 0.3}] [expr {$vmid_y + 0.3}]

# VREF
# pad 2 down below the row on metal 4 and up into the XCD top plate; XCU takes
# VREF from there through its strips on the right side
set vref_y [expr {-($track_y + 1.5)}]
stack [unit_x 2] -$via_y 1 4
rect m4 [expr {[unit_x 2] - 0.3}] [expr {$vref_y - 0.3}] [expr {[unit_x 2] + 0.3}] -$via_y
rect m4 [expr {[unit_x 2] - 0.3}] [expr {$vref_y - 0.3}] [expr {$col_mid + 2.0}] [expr {$vref_y + 0.3}]
rect m4 [expr {$col_mid - 2.0}] [expr {$vref_y - 0.3}] [expr {$col_mid + 2.0}] [expr {$bottom(xcd) + $plate_in + 0.1}]
set strip_y [expr {($top(xcu) + $bottom(xcu)) / 2.0}]
rect m4 [expr {$col_x1 - 0.3}] [expr {$strip_y - 0.4}] [expr {$vref_x + 0.4}] [expr {$strip_y + 0.4}]
set band_y [expr {$top(xcd) + 0.3}]
rect m4 [expr {$vref_x - 0.4}] $band_y [expr {$vref_x + 0.4}] [expr {$strip_y + 0.4}]
rect m4 [expr {$col_mid - 2.0}] $band_y [expr {$vref_x + 0.4}] [expr {$band_y + 0.6}]
rect m4 [expr {$col_mid - 2.0}] [expr {$top(xcd) - $plate_in - 0.1}] [expr {$col_mid + 2.0}] [expr {$band_y + 0.6}]

# VBB
# pad 1 along the top of the row on metal 4, down the left of the column into the XCL strip
set vbb_y $via_y
stack [unit_x 1] $vbb_y 1 4
rect m4 [expr {[unit_x 1] - 0.3}] [expr {$vbb_y - 0.3}] [expr {$vbb_x + 0.4}] [expr {$vbb_y + 0.3}]
set strip_y [expr {($top(xcl) + $bottom(xcl)) / 2.0}]
rect m4 [expr {$vbb_x - 0.4}] [expr {$strip_y - 0.4}] [expr {$vbb_x + 0.4}] [expr {$vbb_y + 0.3}]
rect m4 [expr {$vbb_x - 0.4}] [expr {$strip_y - 0.4}] [expr {$col_x0 + 0.3}] [expr {$strip_y + 0.4}]

# PINS
pin VREF metal4 [unit_x 5] [expr {$vref_y - 0.3}] [unit_x 6] [expr {$vref_y + 0.3}] 1
pin VMID metal4 [expr {$col_mid - 0.3}] [expr {$vmid_y - 0.3}] [expr {$col_mid + 0.3}] [expr {$vmid_y + 0.3}] 2
pin VBB metal4 [expr {$vbb_x - 0.4}] [expr {$vbb_y - 0.3}] [expr {$vbb_x + 0.4}] [expr {$vbb_y + 0.3}] 3
pin VSS metal1 [expr {$cell_x1 + 0.09}] [expr {-$cell_y + 0.09}] [expr {$cell_x1 + 0.42}] [expr {-$cell_y + 0.42}] 4

select top cell
save vbb_div
gds write vbb_div
quit -noprompt
