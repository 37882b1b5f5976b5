# ============================================================================
# devices.tcl    kit device placement and wiring shorthands
# ============================================================================
# Coordinates are in microns on the 5 nm grid.

set root [file normalize [file join [file dirname [info script]] ..]]
file mkdir [file join $root build layout]
cd [file join $root build layout]

# One kit device with its own origin at x y. The generator puts the lower
# left of the cell's fixed box at the box corner, so the instance is moved
# by the difference. The fixed box is read in internal units of 5 nm.
proc device {kind name x y args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$kind $name {*}$args
    select cell $name
    set units [snap]
    snap internal
    set fixed [cellname property [instance list celldef] FIXED_BBOX]
    set placed [instance list abutment]
    snap $units
    set dx [expr {$x + ([lindex $fixed 0] - [lindex $placed 0]) / 200.0}]
    set dy [expr {$y + ([lindex $fixed 1] - [lindex $placed 1]) / 200.0}]
    if {$dx > 0} {move e ${dx}um} elseif {$dx < 0} {move w [expr {-$dx}]um}
    if {$dy > 0} {move n ${dy}um} elseif {$dy < 0} {move s [expr {-$dy}]um}
    select clear
}

# A fresh cell, never the copy that an earlier build left on disk
proc fresh {name} {
    file delete -force $name.mag
    load $name -force
}

proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# An inner net named as in the schematic, so that probes find it after
# extraction
proc net {name layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
}

proc pin {name layer number x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make $number
}
