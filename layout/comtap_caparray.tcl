# ============================================================================
# comtap_caparray.tcl    common-centroid MIM array of the amplifier core
# ============================================================================

# Everything lives in its own namespace, because layout/comtap_amp.tcl sources
# this file and keeps its own variables and helpers.
namespace eval caparray {}

# ============================================================================
# Drawing helpers
# ============================================================================

proc caparray::um {value} {
    return [format "%.3fum" $value]
}

proc caparray::rect {layer x0 y0 x1 y1} {
    box [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc caparray::via3_at {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc caparray::via4_at {x y} {
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
}

# Unit or column centred on x y
proc caparray::place {name x y rows {flip 0}} {
    box 0 0 0 0
    if {$rows > 1} {
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name \
            w 10 l 10 nx 1 ny $rows bconnect 1 tconnect 1
    } else {
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 10 l 10
    }
    select cell $name
    if {$flip} {
        sideways
    }

    # box values come in internal units of 5 nm
    set bounds [box values]
    set shift_x [expr {$x - ([lindex $bounds 0] + [lindex $bounds 2]) / 400.0}]
    set shift_y [expr {$y - ([lindex $bounds 1] + [lindex $bounds 3]) / 400.0}]
    if {$shift_x >= 0} {move e [um $shift_x]} else {move w [um [expr {-$shift_x}]]}
    if {$shift_y >= 0} {move n [um $shift_y]} else {move s [um [expr {-$shift_y}]]}
    select clear
}

proc caparray::draw {} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    file mkdir [file join $root build layout]
    cd [file join $root build layout]

    # A stale copy would be loaded and drawn over, so it is removed first.
    file delete -force comtap_caparray.mag
    load comtap_caparray -force
    set saved_snap [snap]
    snap internal

    # ========================================================================
    # Geometry (um), lower-left corner at 0 0
    # ========================================================================

    set first_x      10.53
    set first_y      32.60
    set plate_half   5.93     ;# met3 bottom plate
    set plate_height 5.20
    set top_half     5.535    ;# met4 top plate, on its wide side
    set top_edge     4.805
    set row_pitch    11.60    ;# the generator's pitch within a column
    set column_pitch 13.06
    set centre_pitch 15.46    ;# room for the vmid and out lines

    # Whole columns mirror about the centre, so both centroids sit on it.
    set pattern {D N P P N N P P N N P C P N N P P N N P P N D}

    set column_x {}
    set x $first_x
    for {set index 0} {$index < [llength $pattern]} {incr index} {
        lappend column_x $x
        if {$index == 10 || $index == 11} {
            set x [expr {$x + $centre_pitch}]
        } else {
            set x [expr {$x + $column_pitch}]
        }
    }
    set centre_x [lindex $column_x 11]
    set left_x   [lindex $column_x 0]
    set right_x  [lindex $column_x end]

    set row_y {}
    for {set row 0} {$row <= 10} {incr row} {
        lappend row_y [expr {$first_y + ($row - 1) * $row_pitch}]
    }
    set core_centre_y [expr {([lindex $row_y 1] + [lindex $row_y 10]) / 2.0}]
    set core_bottom   [expr {[lindex $row_y 1] - $plate_height}]
    set core_top      [expr {[lindex $row_y 10] + $plate_height}]
    set ring_bottom_y [expr {$core_bottom - 12.5 - $plate_height}]
    set ring_top_y    [expr {$core_top + 6.5 + $plate_height}]

    set frame_left    [expr {$left_x - $plate_half - 1.6}]
    set frame_right   [expr {$right_x + $plate_half + 1.6}]
    set frame_bottom  [expr {$ring_bottom_y - $plate_height - 1.5}]
    set frame_top     [expr {$ring_top_y + $plate_height + 1.5}]
    set pad_top       [expr {$frame_bottom - 1.0}]
    set pad_bottom    [expr {$pad_top - 2.0}]
    set pad_y         [expr {($pad_top + $pad_bottom) / 2.0}]

    set inn_bus_y     [expr {$core_bottom - 3.0}]
    set inp_bus_y     [expr {$core_bottom - 7.0}]
    set ptn_bus_y     [expr {$core_top + 2.5}]
    set ptp_bus_y     [expr {$core_top + 4.5}]

    # ========================================================================
    # Units
    # ========================================================================

    for {set index 0} {$index < [llength $pattern]} {incr index} {
        set x [lindex $column_x $index]
        switch [lindex $pattern $index] {
            P { place xcinp_col$index $x $core_centre_y 10 }
            N { place xcinn_col$index $x $core_centre_y 10 }
            D { place xdummy_col$index $x $core_centre_y 10 }
            C {
                place xdummy_low $x \
                    [expr {([lindex $row_y 1] + [lindex $row_y 4]) / 2.0}] 4
                place xcfbn $x [lindex $row_y 5] 1
                place xcfbp $x [lindex $row_y 6] 1 1
                place xdummy_high $x \
                    [expr {([lindex $row_y 7] + [lindex $row_y 10]) / 2.0}] 4
            }
        }
        place xdummy_bottom$index $x $ring_bottom_y 1
        place xdummy_top$index $x $ring_top_y 1
    }

    # ========================================================================
    # Dummy ring
    # ========================================================================

    # Frame
    rect metal4 $frame_left $frame_bottom $frame_right [expr {$frame_bottom + 1.0}]
    rect metal4 $frame_left [expr {$frame_top - 1.0}] $frame_right $frame_top
    rect metal4 $frame_left $frame_bottom [expr {$frame_left + 1.0}] $frame_top
    rect metal4 [expr {$frame_right - 1.0}] $frame_bottom $frame_right $frame_top

    # Ring rows stapled to the frame
    foreach x $column_x {
        rect metal4 [expr {$x - 0.99}] [expr {$ring_bottom_y - $top_edge + 0.1}] \
            [expr {$x - 0.47}] [expr {$frame_bottom + 0.5}]
        rect metal4 [expr {$x + 5.41}] [expr {$ring_bottom_y - 5.0}] \
            [expr {$x + 5.93}] [expr {$frame_bottom + 0.5}]
        rect metal4 [expr {$x - 0.99}] [expr {$ring_top_y + $top_edge - 0.1}] \
            [expr {$x - 0.47}] [expr {$frame_top - 0.5}]
        rect metal4 [expr {$x + 5.41}] [expr {$ring_top_y + 5.0}] \
            [expr {$x + 5.93}] [expr {$frame_top - 0.5}]
    }

    # Ring columns barred to the frame
    foreach {y0 y1} [list [expr {$core_bottom - 1.1}] [expr {$core_bottom - 0.6}] \
                         [expr {$core_top + 0.6}] [expr {$core_top + 1.1}]] {
        rect metal4 $frame_left $y0 [expr {$left_x + 5.93}] $y1
        rect metal4 [expr {$right_x - 0.99}] $y0 $frame_right $y1
    }

    # ========================================================================
    # Input columns
    # ========================================================================

    # Column taps
    for {set index 1} {$index < [llength $pattern] - 1} {incr index} {
        set x [lindex $column_x $index]
        switch [lindex $pattern $index] {
            P { set top_y $inp_bus_y; set bottom_y $ptp_bus_y }
            N { set top_y $inn_bus_y; set bottom_y $ptn_bus_y }
            default { continue }
        }
        rect metal4 [expr {$x - 0.99}] [expr {$core_bottom - 0.6}] \
            [expr {$x - 0.47}] $top_y
        via4_at [expr {$x - 0.73}] $top_y
        rect metal4 [expr {$x + 5.41}] [expr {$core_top + 0.6}] \
            [expr {$x + 5.93}] [expr {$bottom_y + 0.26}]
        via3_at [expr {$x + 5.67}] $bottom_y
    }

    # Summing buses below the array
    rect metal5 [expr {[lindex $column_x 1] - 1.73}] [expr {$inn_bus_y - 1.0}] \
        [expr {[lindex $column_x 21] + 0.27}] [expr {$inn_bus_y + 1.0}]
    rect metal5 [expr {[lindex $column_x 2] - 1.73}] [expr {$inp_bus_y - 1.0}] \
        [expr {[lindex $column_x 20] + 0.27}] [expr {$inp_bus_y + 1.0}]

    # Driven buses above the array
    rect metal3 [expr {$frame_left - 3.0}] [expr {$ptp_bus_y - 0.5}] \
        [expr {[lindex $column_x 20] + 6.2}] [expr {$ptp_bus_y + 0.5}]
    rect metal3 [expr {[lindex $column_x 1] + 5.2}] [expr {$ptn_bus_y - 0.5}] \
        [expr {$frame_right + 3.0}] [expr {$ptn_bus_y + 0.5}]

    # ========================================================================
    # Centre column
    # ========================================================================

    set row5 [lindex $row_y 5]
    set row6 [lindex $row_y 6]

    # Centre dummies to the ring
    rect metal4 [expr {$centre_x - 0.99}] [expr {$core_bottom - 1.1}] \
        [expr {$centre_x + 5.93}] [expr {$core_bottom - 0.6}]
    rect metal4 [expr {$centre_x - 0.99}] [expr {$core_bottom - 0.6}] \
        [expr {$centre_x - 0.47}] [expr {$ring_bottom_y + $top_edge - 0.1}]
    rect metal4 [expr {$centre_x - 0.99}] [expr {$core_top + 0.6}] \
        [expr {$centre_x + 5.93}] [expr {$core_top + 1.1}]
    rect metal4 [expr {$centre_x - 0.99}] [expr {$core_top + 0.6}] \
        [expr {$centre_x - 0.47}] [expr {$ring_top_y - $top_edge + 0.1}]

    # Negative feedback top plate to the inn bus
    rect metal4 [expr {$centre_x - $top_half}] [expr {$row5 - 6.395}] \
        [expr {$centre_x - $top_half + 1.18}] [expr {$row5 - $top_edge + 0.1}]
    via4_at [expr {$centre_x - $top_half + 0.59}] [expr {$row5 - 5.805}]
    rect metal5 [expr {$centre_x - 5.745}] [expr {$row5 - 5.095}] \
        [expr {$centre_x - 4.145}] $inn_bus_y

    # Negative feedback bottom plate to the out pad
    set out_x [expr {$centre_x + 7.83}]
    rect metal3 [expr {$centre_x + 5.8}] [expr {$row5 - 1.0}] \
        [expr {$out_x + 0.5}] [expr {$row5 + 1.0}]
    rect metal3 [expr {$out_x - 0.5}] [expr {$row5 + 1.0}] \
        [expr {$out_x + 0.5}] $pad_y

    # Positive feedback top plate to the next inp column
    rect metal4 [expr {$centre_x + 5.4}] [expr {$row6 - 1.0}] \
        [expr {[lindex $column_x 12] - 5.4}] [expr {$row6 + 1.0}]

    # Positive feedback bottom plate to the vmid pad
    set vmid_x [expr {$centre_x - 7.83}]
    rect metal3 [expr {$vmid_x - 0.5}] [expr {$row6 - 1.0}] \
        [expr {$centre_x - 5.8}] [expr {$row6 + 1.0}]
    rect metal3 [expr {$vmid_x - 0.5}] [expr {$row6 + 1.0}] \
        [expr {$vmid_x + 0.5}] $pad_y

    # ========================================================================
    # Bottom pads
    # ========================================================================

    # inp over the ring
    set inp_x [expr {[lindex $column_x 9] - 2.5}]
    rect metal5 [expr {$inp_x - 0.8}] $inp_bus_y \
        [expr {$inp_x + 0.8}] [expr {$pad_y - 0.8}]
    via4_at $inp_x $pad_y

    # inn under the inp bus, then over the ring
    set inn_x [expr {[lindex $column_x 13] + 2.5}]
    set inn_jog_y [expr {$core_bottom - 10.4}]
    via4_at $inn_x $inn_bus_y
    rect metal4 [expr {$inn_x - 0.3}] $inn_bus_y [expr {$inn_x + 0.3}] $inn_jog_y
    via4_at $inn_x $inn_jog_y
    rect metal5 [expr {$inn_x - 0.8}] [expr {$inn_jog_y + 0.71}] \
        [expr {$inn_x + 0.8}] [expr {$pad_y - 0.8}]
    via4_at $inn_x $pad_y

    # ========================================================================
    # Ports
    # ========================================================================

    set ports [list \
        ptp  metal3 [expr {$frame_left - 3.0}]  [expr {$ptp_bus_y - 1.0}] \
                    [expr {$frame_left - 1.0}]  [expr {$ptp_bus_y + 1.0}] \
        ptn  metal3 [expr {$frame_right + 1.0}] [expr {$ptn_bus_y - 1.0}] \
                    [expr {$frame_right + 3.0}] [expr {$ptn_bus_y + 1.0}] \
        inp  metal4 [expr {$inp_x - 1.0}]  $pad_bottom [expr {$inp_x + 1.0}]  $pad_top \
        inn  metal4 [expr {$inn_x - 1.0}]  $pad_bottom [expr {$inn_x + 1.0}]  $pad_top \
        out  metal3 [expr {$out_x - 1.0}]  $pad_bottom [expr {$out_x + 1.0}]  $pad_top \
        vmid metal3 [expr {$vmid_x - 1.0}] $pad_bottom [expr {$vmid_x + 1.0}] $pad_top \
        vss  metal4 $frame_left $frame_bottom \
                    [expr {$frame_left + 1.0}] [expr {$frame_bottom + 1.0}]]

    set number 1
    foreach {name layer x0 y0 x1 y1} $ports {
        rect $layer $x0 $y0 $x1 $y1
        label $name c $layer
        port make $number
        incr number
    }

    select clear
    snap $saved_snap
    writeall force
}

caparray::draw
