# ============================================================================
# comtap_caparray.tcl    common-centroid MIM array of the amplifier core
# ============================================================================

# Everything lives in its own namespace, because layout/comtap_amp.tcl sources
# this file and keeps its own variables and helpers. It finds the centre of
# each port in caparray::pads.
namespace eval caparray {
    variable pads
    array set pads {}
}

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

# Metal4 strips of a column, as offsets from its centre: the top-plate
# stub runs down the middle of the top plates and the bottom-plate strap
# along one side, which a flipped column takes to the other.
proc caparray::stub_x {x flip} {
    expr {$flip ? $x + 0.73 : $x - 0.73}
}

proc caparray::strap_x {x flip} {
    expr {$flip ? $x - 5.67 : $x + 5.67}
}

proc caparray::strip {x y0 y1} {
    rect metal4 [expr {$x - 0.26}] $y0 [expr {$x + 0.26}] $y1
}

proc caparray::draw {} {
    variable pads
    set root [file dirname [file dirname [file normalize [info script]]]]
    file mkdir [file join $root build layout]
    cd [file join $root build layout]

    # A stale copy would be loaded and drawn over, so it is removed first.
    file delete -force comtap_caparray.mag
    load comtap_caparray -force
    set saved_snap [snap]
    snap internal

    # ========================================================================
    # Geometry (um), centre line at x = 156.59
    # ========================================================================

    set first_x      4.00
    set first_y      32.60
    set plate_half   5.93     ;# met3 bottom plate
    set plate_height 5.20
    set top_edge     4.805
    set row_pitch    11.60    ;# the generator's pitch within a column
    set column_pitch 13.06
    set line_pitch   15.46    ;# room for the vmid and out lines
    set hop          3.50     ;# half width of the bus crossing

    # Whole columns mirror about the centre, so both centroids sit on it.
    # The two centre columns hold the feedback units in their lowest row,
    # positive on the left and negative on the right, each under dummies and
    # with a tap to its bus as short as any column's.
    set pattern {D N P P N N P P N N P C C P N N P P N N P P N D}

    # Like columns of the left half stand in pairs, top plate to top plate,
    # and the lone end columns turn their straps to the dummies, so that no
    # top plate faces a dummy, a line or the other summing node's strap.
    # The right half is the mirror image, every column flipped.
    set left_flips {0 1 1 0 1 0 1 0 1 0 0 1}
    set flips $left_flips
    foreach flip [lreverse $left_flips] {
        lappend flips [expr {!$flip}]
    }

    set column_x {}
    set x $first_x
    for {set index 0} {$index < [llength $pattern]} {incr index} {
        lappend column_x $x
        if {$index == 10 || $index == 12} {
            set x [expr {$x + $line_pitch}]
        } else {
            set x [expr {$x + $column_pitch}]
        }
    }
    set centre_x [expr {([lindex $column_x 11] + [lindex $column_x 12]) / 2.0}]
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

    set upper_bus_y   [expr {$core_bottom - 3.0}]
    set lower_bus_y   [expr {$core_bottom - 7.0}]
    set ptn_bus_y     [expr {$core_top + 2.5}]
    set ptp_bus_y     [expr {$core_top + 4.5}]

    # ========================================================================
    # Units
    # ========================================================================

    set cf_row   [lindex $row_y 1]
    set cf_names {xcfbp xcfbn}
    for {set index 0} {$index < [llength $pattern]} {incr index} {
        set x    [lindex $column_x $index]
        set flip [lindex $flips $index]
        switch [lindex $pattern $index] {
            P { place xcinp_col$index $x $core_centre_y 10 $flip }
            N { place xcinn_col$index $x $core_centre_y 10 $flip }
            D { place xdummy_col$index $x $core_centre_y 10 $flip }
            C {
                set cf_names [lassign $cf_names name]
                place $name $x $cf_row 1 $flip
                place xdummy_col$index $x \
                    [expr {([lindex $row_y 2] + [lindex $row_y 10]) / 2.0}] 9 $flip
            }
        }
        place xdummy_bottom$index $x $ring_bottom_y 1 $flip
        place xdummy_top$index $x $ring_top_y 1 $flip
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
    foreach x $column_x flip $flips {
        foreach {strip_x reach} [list [stub_x $x $flip] [expr {$top_edge - 0.1}] \
                                     [strap_x $x $flip] 5.0] {
            strip $strip_x [expr {$frame_bottom + 0.5}] [expr {$ring_bottom_y - $reach}]
            strip $strip_x [expr {$ring_top_y + $reach}] [expr {$frame_top - 0.5}]
        }
    }

    # Ring columns barred to the frame
    foreach {y0 y1} [list [expr {$core_bottom - 1.1}] [expr {$core_bottom - 0.6}] \
                         [expr {$core_top + 0.6}] [expr {$core_top + 1.1}]] {
        rect metal4 $frame_left $y0 [expr {[strap_x $left_x 0] + 0.26}] $y1
        rect metal4 [expr {[strap_x $right_x 1] - 0.26}] $y0 $frame_right $y1
    }

    # Centre dummies to the top ring
    foreach index {11 12} {
        set x    [lindex $column_x $index]
        set flip [lindex $flips $index]
        set ends [lsort -real [list [stub_x $x $flip] [strap_x $x $flip]]]
        rect metal4 [expr {[lindex $ends 0] - 0.26}] [expr {$core_top + 0.6}] \
            [expr {[lindex $ends 1] + 0.26}] [expr {$core_top + 1.1}]
        strip [stub_x $x $flip] [expr {$core_top + 0.6}] [expr {$ring_top_y - $top_edge + 0.1}]
    }

    # ========================================================================
    # Column taps
    # ========================================================================

    # Every top-plate tap runs down past both summing buses and takes a via
    # on its own, so that each tap crosses the other bus once.
    set tap_end [expr {$lower_bus_y - 0.59}]
    set tap_xs {}
    for {set index 1} {$index < [llength $pattern] - 1} {incr index} {
        set x    [lindex $column_x $index]
        set flip [lindex $flips $index]
        set net  [lindex $pattern $index]
        set top  [expr {$core_bottom - 0.6}]
        if {$net eq "C"} {
            set net [expr {$index == 11 ? "P" : "N"}]
            set top [expr {$cf_row - $top_edge + 0.1}]
        }

        # inp runs low on the left and high on the right, inn the reverse
        set lower [expr {($net eq "P") == ($x < $centre_x)}]
        set bus_y [expr {$lower ? $lower_bus_y : $upper_bus_y}]
        set tap_x [stub_x $x $flip]
        strip $tap_x $top $tap_end
        via4_at $tap_x $bus_y
        lappend tap_xs $tap_x

        if {[lindex $pattern $index] eq "C"} {
            continue
        }
        set bus_y [expr {$net eq "P" ? $ptp_bus_y : $ptn_bus_y}]
        strip [strap_x $x $flip] [expr {$core_top + 0.6}] [expr {$bus_y + 0.26}]
        via3_at [strap_x $x $flip] $bus_y
        lappend straps($net) [strap_x $x $flip]
    }

    # ========================================================================
    # Summing buses
    # ========================================================================

    # The buses change places at the centre line, so that each runs half its
    # length beside the core and half beside the ring, and each side of the
    # array is the mirror image of the other with inp and inn exchanged. inp
    # jogs on metal5 and inn hops under it on metal4.
    set bus_left  [expr {[lindex $tap_xs 0] - 1.0}]
    set bus_right [expr {[lindex $tap_xs end] + 1.0}]
    rect metal5 $bus_left [expr {$lower_bus_y - 1.0}] \
        [expr {$centre_x + 0.8}] [expr {$lower_bus_y + 1.0}]
    rect metal5 [expr {$centre_x - 0.8}] [expr {$lower_bus_y - 1.0}] \
        [expr {$centre_x + 0.8}] [expr {$upper_bus_y + 1.0}]
    rect metal5 [expr {$centre_x - 0.8}] [expr {$upper_bus_y - 1.0}] \
        $bus_right [expr {$upper_bus_y + 1.0}]

    rect metal5 $bus_left [expr {$upper_bus_y - 1.0}] \
        [expr {$centre_x - $hop + 0.8}] [expr {$upper_bus_y + 1.0}]
    via4_at [expr {$centre_x - $hop}] $upper_bus_y
    rect metal4 [expr {$centre_x - $hop - 0.59}] [expr {$upper_bus_y - 0.59}] \
        [expr {$centre_x + $hop + 0.59}] [expr {$upper_bus_y + 0.59}]
    rect metal4 [expr {$centre_x + $hop - 0.59}] [expr {$lower_bus_y - 0.59}] \
        [expr {$centre_x + $hop + 0.59}] [expr {$upper_bus_y + 0.59}]
    via4_at [expr {$centre_x + $hop}] $lower_bus_y
    rect metal5 [expr {$centre_x + $hop - 0.8}] [expr {$lower_bus_y - 1.0}] \
        $bus_right [expr {$lower_bus_y + 1.0}]

    # Drops over the ring to the pads, both from the lower bus
    set inp_x [expr {$centre_x - 31.02}]
    set inn_x [expr {$centre_x + 31.02}]
    foreach x [list $inp_x $inn_x] {
        rect metal5 [expr {$x - 0.8}] $lower_bus_y [expr {$x + 0.8}] [expr {$pad_y - 0.8}]
        via4_at $x $pad_y
    }

    # ========================================================================
    # Driven buses above the array
    # ========================================================================

    rect metal3 [expr {$frame_left - 3.0}] [expr {$ptp_bus_y - 0.5}] \
        [expr {[lindex [lsort -real $straps(P)] end] + 0.5}] [expr {$ptp_bus_y + 0.5}]
    rect metal3 [expr {[lindex [lsort -real $straps(N)] 0] - 0.5}] [expr {$ptn_bus_y - 0.5}] \
        [expr {$frame_right + 3.0}] [expr {$ptn_bus_y + 0.5}]

    # ========================================================================
    # Feedback bottom plates
    # ========================================================================

    # vmid and out rise between the centre columns and their input
    # neighbours and join the plates of the feedback units from the side.
    # The lines are narrow, because each passes under both summing buses and
    # out's crossing of inp is positive feedback.
    set vmid_x [expr {[lindex $column_x 11] - $line_pitch / 2.0}]
    set out_x  [expr {[lindex $column_x 12] + $line_pitch / 2.0}]
    foreach x [list $vmid_x $out_x] index {11 12} {
        set plate_x [expr {[lindex $column_x $index] + ($x < $centre_x ? -1 : 1) * ($plate_half - 0.13)}]
        rect metal3 [expr {$x - 0.2}] $pad_y [expr {$x + 0.2}] [expr {$cf_row + 1.0}]
        rect metal3 [expr {$x - 0.2}] [expr {$cf_row - 1.0}] $plate_x [expr {$cf_row + 1.0}]
    }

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
        set pads($name) [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
    }

    select clear
    snap $saved_snap
    writeall force
}

caparray::draw
