# ============================================================================
# comtap_caparray.tcl    common-centroid MIM array of the amplifier core
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build layout]
cd [file join $root build layout]

# A stale copy would be loaded and drawn over, so it is removed first.
file delete -force comtap_caparray.mag
load comtap_caparray -force
snap internal

# ============================================================================
# Geometry (um)
# ============================================================================

set unit_device  sky130::sky130_fd_pr__cap_mim_m3_1
set plate_half   5.93     ;# met3 bottom plate, half width
set plate_height 5.20     ;# met3 bottom plate, half height
set top_half     5.535    ;# met4 top plate, wide side from the centre
set top_edge     4.805    ;# met4 top plate, half height
set row_pitch    11.60    ;# the generator's own pitch in a column
set column_pitch 13.06
set centre_pitch 15.46    ;# room for the vmid and out lines beside the centre

# Column order, left ring column to right ring column. Whole columns of each
# side mirror about the centre, so both centroids sit on the centre column.
set pattern {D N P P N N P P N N P C P N N P P N N P P N D}

set column_x {}
set x 0.0
for {set index 0} {$index < [llength $pattern]} {incr index} {
    lappend column_x $x
    if {$index == 10 || $index == 11} {
        set x [expr {$x + $centre_pitch}]
    } else {
        set x [expr {$x + $column_pitch}]
    }
}
set centre_x [lindex $column_x 11]

proc row_y {row} {
    global row_pitch
    return [expr {($row - 1) * $row_pitch}]
}

set core_bottom [expr {[row_y 1] - $plate_height}]
set core_top    [expr {[row_y 10] + $plate_height}]
set ring_bottom_y [expr {$core_bottom - 12.5 - $plate_height}]
set ring_top_y    [expr {$core_top + 6.5 + $plate_height}]

# ============================================================================
# Drawing helpers
# ============================================================================

proc um {value} {
    return [format "%.3fum" $value]
}

proc rect {layer x0 y0 x1 y1} {
    box [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc via3_at {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via4_at {x y} {
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
}

# Place a generated unit or column with its centre at x y.
proc place {name x y rows {flip 0}} {
    global unit_device
    box 0 0 0 0
    if {$rows > 1} {
        magic::gencell $unit_device $name w 10 l 10 nx 1 ny $rows \
            bconnect 1 tconnect 1
    } else {
        magic::gencell $unit_device $name w 10 l 10
    }
    select cell $name
    if {$flip} {
        sideways
    }
    set bounds [box values]
    set current_x [expr {([lindex $bounds 0] + [lindex $bounds 2]) / 400.0}]
    set current_y [expr {([lindex $bounds 1] + [lindex $bounds 3]) / 400.0}]
    set shift_x [expr {$x - $current_x}]
    set shift_y [expr {$y - $current_y}]
    if {$shift_x >= 0} {move e [um $shift_x]} else {move w [um [expr {-$shift_x}]]}
    if {$shift_y >= 0} {move n [um $shift_y]} else {move s [um [expr {-$shift_y}]]}
    select clear
}

# ============================================================================
# Units
# ============================================================================

set core_centre_y [expr {([row_y 1] + [row_y 10]) / 2.0}]

for {set index 0} {$index < [llength $pattern]} {incr index} {
    set kind [lindex $pattern $index]
    set x [lindex $column_x $index]
    switch $kind {
        P { place xcinp_col$index $x $core_centre_y 10 }
        N { place xcinn_col$index $x $core_centre_y 10 }
        D { place xdummy_col$index $x $core_centre_y 10 }
        C {
            place xdummy_low $x [expr {([row_y 1] + [row_y 4]) / 2.0}] 4
            place xcfbn $x [row_y 5] 1
            place xcfbp $x [row_y 6] 1 1
            place xdummy_high $x [expr {([row_y 7] + [row_y 10]) / 2.0}] 4
        }
    }
    place xdummy_bottom$index $x $ring_bottom_y 1
    place xdummy_top$index $x $ring_top_y 1
}
