proc um {value} {format %.3fum $value}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc ring {layer x1 y1 x2 y2 width} {
    rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
    rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
    rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
}

# Diffusion ring with its contacts, local interconnect and metal 1
proc tap_ring {diff contact x1 y1 x2 y2} {
    ring $diff $x1 $y1 $x2 $y2 0.5
    set a [expr {$x1 + 0.09}]; set b [expr {$y1 + 0.09}]
    set c [expr {$x2 - 0.09}]; set d [expr {$y2 - 0.09}]
    ring li $a $b $c $d 0.33
    ring m1 $a $b $c $d 0.33
    ring $contact [expr {$a + 0.08}] [expr {$b + 0.08}] [expr {$c - 0.08}] [expr {$d - 0.08}] 0.17
    ring mcon [expr {$a + 0.08}] [expr {$b + 0.08}] [expr {$c - 0.08}] [expr {$d - 0.08}] 0.17
}

# Via stack centred at x y from metal `from` up to metal `to`
proc stack {x y from to} {
    set layers {li m1 m2 m3 m4}
    set cuts {mcon via1 via2 via3}
    for {set i $from} {$i <= $to} {incr i} {
        set half [expr {$i >= 3 ? 0.3 : 0.2}]
        rect [lindex $layers $i] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    for {set i $from} {$i < $to} {incr i} {
        set half [expr {$i >= 2 ? 0.16 : ($i == 0 ? 0.085 : 0.13)}]
        rect [lindex $cuts $i] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc pin {name layer x1 y1 x2 y2 index} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

# One move only: a stop on top of an identical instance makes Magic drop it
proc shift {name dx dy} {
    select cell $name
    lassign [box values] x1 y1
    move to [um [expr {$x1 / 200.0 + $dx}]] [um [expr {$y1 / 200.0 + $dy}]]
    select clear
}

# Kit device centred at x y; the generator places it by its lower left corner
proc device {name kind x y args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$kind $name {*}$args
    select top cell
    edit
    select cell $name
    lassign [instance list abutment] x1 y1 x2 y2
    shift $name [expr {$x - ($x1 + $x2) / 400.0}] [expr {$y - ($y1 + $y2) / 400.0}]
}

# MIM unit of any aspect with its bottom plate's lower left corner at x y; flipped puts
# the bottom-plate via strip on the left
proc mim_unit {name width length x y flipped} {
    box 0um 0um 0um 0um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $width l $length nx 1 ny 1
    select top cell
    edit
    select cell $name
    if {$flipped} {sideways}
    lassign [box values] x1 y1
    shift $name [expr {$x - $x1 / 200.0}] [expr {$y - $y1 / 200.0}]
}

proc mim {name size x y flipped} {
    mim_unit $name $size $size $x $y $flipped
}
