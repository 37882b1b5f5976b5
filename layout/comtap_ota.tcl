# ============================================================================
# comtap_ota.tcl    folded-cascode OTA with common-centroid input pair
# ============================================================================

namespace eval ota {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable dev
    array set dev {}
}

file mkdir $ota::root/build/layout
cd $ota::root/build/layout

# start from an empty cell, not from the last saved one
file delete -force comtap_ota.mag
load comtap_ota -force
snap internal
box 0 0 0 0

# ============================================================================
# Drawing helpers (um)
# ============================================================================

proc ota::grid {v} {
    expr {int(round($v * 200.0))}
}

proc ota::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc ota::hwire {layer x1 x2 y width} {
    set h [expr {$width / 2.0}]
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    rect $layer [expr {$x1 - $h}] [expr {$y - $h}] [expr {$x2 + $h}] [expr {$y + $h}]
}

proc ota::vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    rect $layer [expr {$x - $h}] [expr {$y1 - $h}] [expr {$x + $h}] [expr {$y2 + $h}]
}

proc ota::via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc ota::via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect via2   [expr {$x - 0.14}]  [expr {$y - 0.14}]  [expr {$x + 0.14}]  [expr {$y + 0.14}]
}

proc ota::stack {x y} {
    via1 $x $y
    via2 $x $y
}

# ============================================================================
# Device placement and geometry
# ============================================================================

# Place a generated cell with its centre at (cx, cy).
proc ota::place {name generator cx cy params} {
    box 0 0 0 0
    eval [list magic::gencell sky130::$generator $name] $params
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {[grid $cx] - ($x1 + $x2) / 2}]
    set dy [expr {[grid $cy] - ($y1 + $y2) / 2}]
    if {$dx > 0} {move e $dx} elseif {$dx < 0} {move w [expr {-$dx}]}
    if {$dy > 0} {move n $dy} elseif {$dy < 0} {move s [expr {-$dy}]}
    select clear
}

proc ota::fet {name model cx cy w l nf args} {
    variable dev
    place $name sky130_fd_pr__$model $cx $cy [concat [list w $w l $l nf $nf] $args]
    set dev($name) [dict create cx $cx cy $cy w $w l $l nf $nf \
        type [string index $model 0]]
}

proc ota::res {name cx cy l nx args} {
    variable dev
    place $name sky130_fd_pr__res_high_po_0p35 $cx $cy \
        [concat [list w 0.35 l $l nx $nx] $args]
    set dev($name) [dict create cx $cx cy $cy l $l nx $nx type r]
}

proc ota::get {name key} {
    variable dev
    dict get $dev($name) $key
}

proc ota::pitch {name} {
    expr {[get $name l] + 0.29}
}

# diffusion strip k (0 .. nf)
proc ota::strip_x {name k} {
    expr {[get $name cx] + ($k - [get $name nf] / 2.0) * [pitch $name]}
}

# gate j (0 .. nf-1)
proc ota::gate_x {name j} {
    expr {[get $name cx] + ($j + 0.5 - [get $name nf] / 2.0) * [pitch $name]}
}

proc ota::side {s} {
    expr {$s eq "top" ? 1 : -1}
}

# gate contact row
proc ota::contact_y {name s} {
    set offset [expr {[get $name type] eq "p" ? 0.32 : 0.275}]
    expr {[get $name cy] + [side $s] * ([get $name w] / 2.0 + $offset)}
}

# guard ring row, drawn on metal1 where viagt or viagb is set
proc ota::ring_y {name s} {
    switch [get $name type] {
        p {set offset [expr {[get $name w] / 2.0 + 0.83}]}
        n {set offset [expr {[get $name w] / 2.0 + 0.785}]}
        r {set offset [expr {[get $name l] / 2.0 + 2.645}]}
    }
    expr {[get $name cy] + [side $s] * $offset}
}

proc ota::ring_x {name} {
    if {[get $name type] eq "r"} {
        return [expr {([get $name nx] - 1) / 2.0 * 0.83 + 0.74}]
    }
    expr {[get $name nf] / 2.0 * [pitch $name] + 0.57}
}

proc ota::ring_bar {name s} {
    set x [ring_x $name]
    set cx [get $name cx]
    hwire metal1 [expr {$cx - $x + 0.1}] [expr {$cx + $x - 0.1}] [ring_y $name $s] 0.23
}

# Join the gate contacts of fingers j0 .. j1 along one side.
proc ota::gate_bar {name s {j0 0} {j1 -1}} {
    if {$j1 < 0} {set j1 [expr {[get $name nf] - 1}]}
    set h [expr {[get $name l] / 2.0 - 0.02}]
    set y [contact_y $name $s]
    rect metal1 [expr {[gate_x $name $j0] - $h}] [expr {$y - 0.115}] \
        [expr {[gate_x $name $j1] + $h}] [expr {$y + 0.115}]
}

# Metal2 bar at y over the listed strips, with a via on each.
proc ota::strap {name strips y {width 0.8}} {
    set xs {}
    foreach k $strips {
        lappend xs [strip_x $name $k]
        via1 [strip_x $name $k] $y
    }
    set xs [lsort -real $xs]
    hwire metal2 [lindex $xs 0] [lindex $xs end] $y $width
}

# Strip k tied to the gate contact beside it (outermost strips only).
proc ota::diode {name k s} {
    set x [strip_x $name $k]
    set y [contact_y $name $s]
    set edge [expr {[get $name cy] + [side $s] * ([get $name w] / 2.0 - 0.06)}]
    set inward [expr {$k == 0 ? 1 : -1}]
    rect metal1 [expr {$x - $inward * 0.115}] $edge \
        [expr {$x + $inward * 0.6}] [expr {$y + [side $s] * 0.115}]
}

# resistor piece i (0 .. nx-1) and its contact heads
proc ota::piece_x {name i} {
    expr {[get $name cx] + ($i - ([get $name nx] - 1) / 2.0) * 0.83}
}

proc ota::head_y {name s} {
    expr {[get $name cy] + [side $s] * ([get $name l] / 2.0 + 1.0)}
}

# Pieces in series on metal1. With an even count both free ends are on side s.
proc ota::chain {name s} {
    set other [expr {$s eq "top" ? "bot" : "top"}]
    for {set i 0} {$i < [get $name nx] - 1} {incr i} {
        set join [expr {$i % 2 == 0 ? $other : $s}]
        hwire metal1 [piece_x $name $i] [piece_x $name [expr {$i + 1}]] [head_y $name $join] 0.3
    }
}

# ============================================================================
# Drawing
# ============================================================================

# The drawing runs in a proc, so that a script which sources this file keeps
# its own variables.
proc ota::draw {} {
    # ========================================================================
    # Floorplan (um, x = 0 on the centre line)
    # ========================================================================

    set x_left        -78.5
    set x_right        78.5
    set y_top         149.5

    # rows
    set y_vdd           1.0
    set y_vss           4.0
    set y_load         19.5
    set y_rp3          34.5
    set y_rep          39.5
    set y_vbnc         43.8
    set y_out          45.5
    set y_casc         54.0
    set y_sink         69.0
    set y_tail_lower  100.1
    set y_tail_upper  110.6
    set y_pair        131.8
    set y_gate_low    146.4
    set y_gate_high   147.6

    # metal3 columns
    set x_vss          66.5
    set x_vdd          34.0
    set x_vdd_bias    -59.6
    set x_ib          -44.0
    set x_vbn         -77.0
    set x_out          77.0

    # ========================================================================
    # Input pair
    # ========================================================================

    # Two dummy fingers at each end, then 28 two-finger units in ABBA order.
    # Even strips are sources, odd strips drains, so each unit's drain is inner.
    ota::fet xin pfet_01v8_lvt 0 $y_pair 25 1.4 60 viagb 100 viagt 0

    # inp takes the lower gate bus left of the centre line and the upper one
    # right of it, inn the reverse, so that each bus runs half its length
    # next to the pair's well and each half mirrors the other with inp and
    # inn exchanged. Every riser climbs past both buses, so each crosses the
    # other input's bus once.
    set strips_cs {1 59}
    set strips_p {}
    set strips_n {}
    for {set k 0} {$k <= 60} {incr k 2} {lappend strips_cs $k}
    for {set unit 0} {$unit < 28} {incr unit} {
        set k [expr {3 + 2 * $unit}]
        set x [ota::strip_x xin $k]
        set positive [expr {[lsearch {0 3} [expr {$unit % 4}]] >= 0}]
        lappend [expr {$positive ? "strips_p" : "strips_n"}] $k
        set bus [expr {$positive == ($x < 0) ? $y_gate_low : $y_gate_high}]
        ota::gate_bar xin top [expr {$k - 1}] $k
        ota::rect metal1 [expr {$x - 0.16}] [ota::contact_y xin top] \
            [expr {$x + 0.16}] [expr {$y_gate_high + 0.16}]
        ota::via1 $x $bus
    }

    # dummy gates on cs
    foreach {j k outer} {0 0 0 58 59 60} {
        ota::gate_bar xin top $j [expr {$j + 1}]
        foreach strip [list $k [expr {$k + 1}]] {
            set x [ota::strip_x xin $strip]
            ota::rect metal1 [expr {$x - 0.115}] [expr {$y_pair + 12.44}] \
                [expr {$x + 0.115}] [ota::contact_y xin top]
        }
        set x [ota::strip_x xin $outer]
        set inward [expr {$outer == 0 ? 1 : -1}]
        ota::rect metal1 [expr {$x - $inward * 0.115}] [expr {[ota::contact_y xin top] - 0.115}] \
            [expr {$x + $inward * 0.3}] [expr {[ota::contact_y xin top] + 0.115}]
    }

    # gate buses, crossing at the centre line: inp jogs on metal2 and inn
    # hops over it on metal3 between the two risers next to the line
    set x_end [ota::strip_x xin 57]
    set x_hop [ota::strip_x xin 31]
    ota::hwire metal2 -$x_end 0 $y_gate_low 0.6
    ota::vwire metal2 0 $y_gate_low $y_gate_high 0.6
    ota::hwire metal2 0 $x_end $y_gate_high 0.6
    ota::hwire metal2 -$x_end -$x_hop $y_gate_high 0.6
    ota::via2 -$x_hop $y_gate_high
    ota::hwire metal3 -$x_hop $x_hop $y_gate_high 0.4
    ota::vwire metal3 $x_hop $y_gate_low $y_gate_high 0.4
    ota::via2 $x_hop $y_gate_low
    ota::hwire metal2 $x_hop $x_end $y_gate_low 0.6

    # source and drain bars
    ota::strap xin $strips_cs [expr {$y_pair + 6}] 1.0
    ota::strap xin $strips_p  [expr {$y_pair - 3}] 1.0
    ota::strap xin $strips_n  [expr {$y_pair - 7}] 1.0

    # ========================================================================
    # Tail and bias mirror (one vdd well)
    # ========================================================================

    # The tail is drawn as two rows of nine fingers to keep within the pair's
    # width. The lower row has sources and drains swapped.
    ota::fet xtail_u pfet_01v8_lvt 0 $y_tail_upper 8 8 9 viagb 100 viagt 0
    ota::fet xtail_l pfet_01v8_lvt 0 $y_tail_lower 8 8 9 viagb 100 viagt 0
    ota::fet xref    pfet_01v8_lvt $x_vdd_bias $y_tail_upper 8 8 2 viagb 100 viagt 0
    ota::fet xb1     pfet_01v8_lvt -64.6 $y_tail_lower 8 8 1 viagb 100 viagt 0
    ota::fet xb2     pfet_01v8_lvt -54.6 $y_tail_lower 8 8 1 viagb 100 viagt 0
    ota::rect nwell -69.6 [expr {$y_tail_lower - 5.095}] 38.14 [expr {$y_tail_upper + 5.095}]

    ota::strap xtail_u {1 3 5 7 9} [expr {$y_tail_upper + 2}]
    ota::strap xtail_u {0 2 4 6 8} [expr {$y_tail_upper - 2}]
    ota::strap xtail_l {0 2 4 6 8} [expr {$y_tail_lower + 2}]
    ota::strap xtail_l {1 3 5 7 9} [expr {$y_tail_lower - 2}]
    ota::strap xref {0 2} [expr {$y_tail_upper - 2}]
    ota::via1 [ota::strip_x xb1 1] [expr {$y_tail_lower - 2}]
    ota::via1 [ota::strip_x xb2 0] [expr {$y_tail_lower - 2}]
    ota::hwire metal2 [ota::strip_x xb1 1] [ota::strip_x xb2 0] [expr {$y_tail_lower - 2}] 0.5

    # ib to the gates, the reference drain and the pin
    set x_pin [expr {$x_left + 0.7}]
    foreach name {xtail_u xtail_l xref xb1 xb2} {ota::gate_bar $name top}
    ota::hwire metal1 $x_pin [ota::gate_x xtail_u 0] [ota::contact_y xtail_u top] 0.23
    ota::hwire metal1 [ota::gate_x xb1 0] [ota::gate_x xtail_l 0] [ota::contact_y xtail_l top] 0.23
    ota::vwire metal3 $x_ib [ota::contact_y xtail_l top] [ota::contact_y xtail_u top] 0.6
    ota::stack $x_ib [ota::contact_y xtail_l top]
    ota::stack $x_ib [ota::contact_y xtail_u top]
    ota::via1 [ota::strip_x xref 1] [expr {$y_tail_upper + 2}]
    ota::hwire metal2 [ota::strip_x xref 1] $x_ib [expr {$y_tail_upper + 2}] 0.5
    ota::via2 $x_ib [expr {$y_tail_upper + 2}]
    ota::via1 $x_pin [ota::contact_y xtail_u top]

    # wells and sources to vdd
    ota::ring_bar xb1 bot
    ota::ring_bar xb2 bot
    ota::hwire metal1 [ota::strip_x xb1 1] [ota::strip_x xb2 0] [ota::ring_y xb1 bot] 0.23
    foreach {x lower upper} [list -$x_vdd xtail_l xtail_u $x_vdd xtail_l xtail_u \
                                 $x_vdd_bias xb1 xref] {
        ota::vwire metal3 $x $y_vdd [expr {$y_tail_upper - 2}] 1.0
        ota::stack $x [ota::ring_y $lower bot]
        ota::stack $x [ota::ring_y $upper bot]
        ota::via2 $x [expr {$y_tail_lower - 2}]
        ota::via2 $x [expr {$y_tail_upper - 2}]
        ota::via2 $x $y_vdd
    }

    # cs to the tail drains and the pair's sources and well
    # Each riser of cs runs over a source strip between an inp and an inn
    # unit, because over one unit's gates it couples to that input alone.
    foreach k {12 20 40 48} {
        set x [ota::strip_x xin $k]
        ota::vwire metal3 $x [expr {$y_tail_lower + 2}] [expr {$y_pair + 6}] 0.8
        ota::via2 $x [expr {$y_tail_lower + 2}]
        ota::via2 $x [expr {$y_tail_upper + 2}]
        ota::stack $x [ota::ring_y xin bot]
        ota::via2 $x [expr {$y_pair + 6}]
    }

    # ========================================================================
    # Folding sinks and NMOS cascodes
    # ========================================================================

    # Every sink device gets its own ring, because the middle of a 44 um finger
    # would otherwise be more than 15 um from a substrate tap (LU.2).
    # Device 1 of each stack is the innermost.
    foreach n {1 2 3} {
        set x [expr {7.5 + 10.715 + ($n - 1) * 22.03}]
        ota::fet xskp$n nfet_01v8 -$x $y_sink 44 20 1 viagt 100 viagb 0
        ota::fet xskn$n nfet_01v8  $x $y_sink 44 20 1 viagt 100 viagb 0
    }
    # Sink resistors are two 20 um pieces, the replica's unit, so that the
    # 11:1 ratio of sink to replica holds with each piece's head resistance.
    ota::res xrskp -74.93 $y_sink 20 2 viagt 100 viagb 100
    ota::res xrskn  74.93 $y_sink 20 2 viagt 100 viagb 100
    ota::fet xcnp nfet_01v8 -4 $y_casc 8 4 1 viagt 100 viagb 0
    ota::fet xcnn nfet_01v8  4 $y_casc 8 4 1 viagt 100 viagb 0

    # series joints
    foreach {a ka b kb} {xskp1 0 xskp2 1 xskp2 0 xskp3 1 xskn1 1 xskn2 0 xskn2 1 xskn3 0} {
        ota::hwire metal1 [ota::strip_x $a $ka] [ota::strip_x $b $kb] $y_sink 0.5
    }
    foreach side {p n} {
        ota::hwire metal1 [ota::get xsk${side}1 cx] [ota::get xsk${side}3 cx] \
            [ota::ring_y xsk${side}1 top] 0.23
    }

    # sink resistors: inner piece to the outer strip, outer piece to vss
    foreach {r m k inner outer} {xrskp xskp3 0 1 0 xrskn xskn3 1 0 1} {
        ota::chain $r top
        ota::hwire metal1 [ota::piece_x $r $inner] [ota::strip_x $m $k] [ota::head_y $r top] 0.3
        ota::vwire metal1 [ota::piece_x $r $outer] [ota::head_y $r top] [ota::ring_y $r top] 0.25
        set x [expr {[ota::strip_x $m $k] + ($k == 0 ? -0.26 : 0.26)}]
        ota::rect metal1 [ota::piece_x $r $outer] [expr {[ota::ring_y $r top] - 0.115}] \
            $x [expr {[ota::ring_y $m top] + 0.115}]
    }

    # fp and fn from the pair
    foreach {x m k c kc bar} [list -1 xskp1 1 xcnp 0 [expr {$y_pair - 3}] \
                                    1 xskn1 0 xcnn 1 [expr {$y_pair - 7}]] {
        set xs [ota::strip_x $m $k]
        ota::vwire metal3 $xs $y_casc $bar 0.6
        ota::via2 $xs $bar
        ota::stack $xs $y_casc
        ota::via1 [ota::strip_x $c $kc] $y_casc
        ota::hwire metal2 $xs [ota::strip_x $c $kc] $y_casc 0.5
    }

    # vbn: sink gates
    foreach m {xskp1 xskp2 xskp3 xskn1 xskn2 xskn3} {
        ota::gate_bar $m bot
        ota::via1 [ota::gate_x $m 0] [ota::contact_y $m bot]
    }
    ota::hwire metal2 $x_vbn [ota::gate_x xskn3 0] [ota::contact_y xskp1 bot] 0.5

    # vbnc: cascode gates
    foreach c {xcnp xcnn} {
        ota::gate_bar $c bot
        set x [ota::get $c cx]
        ota::rect metal1 [expr {$x - 0.15}] $y_vbnc [expr {$x + 0.15}] [ota::contact_y $c bot]
        ota::via1 $x $y_vbnc
    }

    # cascode and sink rings to vss
    set y_ring [ota::ring_y xcnp top]
    ota::hwire metal2 -$x_vss $x_vss $y_ring 0.5
    ota::via1 [ota::get xcnp cx] $y_ring
    ota::via1 [ota::get xcnn cx] $y_ring
    foreach x [list -$x_vss $x_vss] {
        ota::vwire metal3 $x $y_vss [ota::ring_y xskp1 top] 1.0
        ota::via2 $x $y_ring
        ota::stack $x [ota::ring_y xskp1 top]
        ota::via2 $x $y_vss
    }

    # ========================================================================
    # Sink and cascode bias replicas
    # ========================================================================

    # The cascode bias leg fills the free space right of the centre line. The
    # replica sink mirrors the vbn replica, and the resistor and cascode
    # replica sit in the row of the PMOS load. xsrep is placed 0.2 um low so
    # that its gate contacts line up with those of xrep.
    set y_srep [expr {$y_rep - 0.2}]
    set y_crep 30.0
    ota::fet xrep   nfet_01v8 -40 $y_rep  4    20 3 viagt 100 viagb 0
    ota::fet xsrep  nfet_01v8  40 $y_srep 4.4  20 3 viagt 100 viagb 0
    ota::fet xcrep  nfet_01v8  58 $y_crep 0.42 10 1 viagt 0   viagb 100
    ota::res xrsrep 33 $y_load 20 22 viagt 100 viagb 100
    foreach m {xrep xsrep xcrep} {ota::gate_bar $m top}
    ota::diode xrep 0 top
    ota::diode xcrep 0 top
    ota::chain xrsrep top

    # vbn from xb1 to the replica and the sink gates
    ota::stack [ota::strip_x xb1 0] $y_tail_lower
    ota::hwire metal3 $x_vbn [ota::strip_x xb1 0] $y_tail_lower 0.6
    ota::vwire metal3 $x_vbn $y_rep $y_tail_lower 0.6
    ota::via2 $x_vbn [ota::contact_y xskp1 bot]
    ota::via2 $x_vbn $y_rep
    ota::via1 [ota::strip_x xrep 0] $y_rep
    ota::hwire metal2 $x_vbn [ota::strip_x xrep 0] $y_rep 0.5

    # vbn on to the replica sink
    set y [ota::contact_y xrep top]
    ota::via1 [ota::gate_x xrep 2] $y
    ota::via1 [ota::gate_x xsrep 0] $y
    ota::hwire metal2 [ota::gate_x xrep 2] [ota::gate_x xsrep 0] $y 0.4

    # vbnc from xb2 to the cascode replica and the cascode gates
    set x [ota::strip_x xb2 1]
    set x_gate [ota::gate_x xcrep 0]
    ota::stack $x $y_tail_lower
    ota::vwire metal3 $x $y_vbnc $y_tail_lower 0.6
    ota::via2 $x $y_vbnc
    ota::hwire metal2 $x $x_gate $y_vbnc 0.5
    ota::via1 $x_gate [ota::contact_y xcrep top]
    ota::vwire metal2 $x_gate [ota::contact_y xcrep top] $y_vbnc 0.4

    # cr from the cascode replica to the drain end of the replica sink
    set x [ota::strip_x xcrep 1]
    set x_drain [ota::strip_x xsrep 3]
    ota::via1 $x $y_crep
    ota::hwire metal2 $x $x_drain $y_crep 0.4
    ota::vwire metal2 $x_drain $y_crep [expr {$y_srep - 1}] 0.4
    ota::via1 $x_drain [expr {$y_srep - 1}]

    # sr3 from the source end of the replica sink to its resistor
    set x [ota::strip_x xsrep 0]
    set y [ota::head_y xrsrep top]
    ota::via1 $x [expr {$y_srep - 1}]
    ota::vwire metal2 $x $y [expr {$y_srep - 1}] 0.4
    ota::hwire metal2 $x [ota::piece_x xrsrep 0] $y 0.4
    ota::via1 [ota::piece_x xrsrep 0] $y
    ota::vwire metal1 [ota::piece_x xrsrep 21] $y [ota::ring_y xrsrep top] 0.25

    # replica rings to vss
    ota::stack -$x_vss [ota::ring_y xrep top]
    ota::stack $x_vss [ota::ring_y xsrep top]
    foreach {x m} [list 33 xrsrep [ota::get xcrep cx] xcrep] {
        ota::vwire metal1 $x $y_vss [ota::ring_y $m bot] 0.5
        ota::via1 $x $y_vss
    }

    # ========================================================================
    # PMOS cascodes, mirror and resistors
    # ========================================================================

    ota::fet xmpp pfet_01v8_lvt -10  $y_load 8 4 1 viagb 100 viagt 0
    ota::fet xcpp pfet_01v8_lvt -3.5 $y_load 8 1 2 viagb 100 viagt 0
    ota::fet xcpn pfet_01v8_lvt  3.5 $y_load 8 1 2 viagb 100 viagt 0
    ota::fet xmpn pfet_01v8_lvt  10  $y_load 8 4 1 viagb 100 viagt 0
    ota::rect nwell -12.98 [expr {$y_load - 5.095}] 12.98 [expr {$y_load + 5.095}]

    # Resistors are cut into straight pieces joined on metal1, so the extracted
    # lengths add up exactly to the schematic values.
    ota::res xrmp  -17.6 $y_load 20    6  viagt 100 viagb 100
    ota::res xrmn   17.6 $y_load 20    6  viagt 100 viagb 100
    ota::res xrs   -27   $y_load 18.5  12 viagt 100 viagb 100
    ota::res xrrp  -43   $y_load 20    22 viagt 100 viagb 100
    foreach {r s} {xrmp bot xrmn bot xrs bot xrrp top} {ota::chain $r $s}

    # well ties to vdd
    set y_ring [ota::ring_y xmpp bot]
    ota::hwire metal1 [ota::strip_x xmpp 0] [ota::strip_x xmpn 1] $y_ring 0.23
    ota::vwire metal1 0 $y_vdd $y_ring 0.5
    ota::via1 0 $y_vdd

    # resistor rings to vss
    foreach r {xrmp xrmn xrs xrrp} {
        set x [ota::get $r cx]
        ota::vwire metal1 $x $y_vss [ota::ring_y $r bot] 0.5
        ota::via1 $x $y_vss
    }

    # pp, pn
    set y_pp [expr {$y_load - 2}]
    ota::strap xcpp {0 2} $y_pp 0.5
    ota::strap xcpn {0 2} $y_pp 0.5
    ota::via1 [ota::strip_x xmpp 1] $y_pp
    ota::hwire metal2 [ota::strip_x xmpp 1] [ota::strip_x xcpp 0] $y_pp 0.5
    ota::via1 [ota::strip_x xmpn 0] $y_pp
    ota::hwire metal2 [ota::strip_x xmpn 0] [ota::strip_x xcpn 2] $y_pp 0.5

    # mp, mn and the vdd ends of the degeneration resistors
    foreach {m k r inner outer} {xmpp 0 xrmp 5 0 xmpn 1 xrmn 0 5} {
        set x [ota::strip_x $m $k]
        set y [ota::head_y $r bot]
        ota::stack $x $y_pp
        ota::vwire metal3 $x $y $y_pp 0.6
        ota::hwire metal3 $x [ota::piece_x $r $inner] $y 0.6
        ota::stack [ota::piece_x $r $inner] $y
        ota::stack [ota::piece_x $r $outer] $y
        ota::vwire metal3 [ota::piece_x $r $outer] $y_vdd $y 0.6
        ota::via2 [ota::piece_x $r $outer] $y_vdd
    }

    # vbpc to the PMOS cascode gates and xrs
    set y_vbpc [ota::contact_y xcpp bot]
    foreach c {xcpp xcpn} {
        ota::gate_bar $c bot
        ota::via1 [ota::get $c cx] $y_vbpc
    }
    set x_piece [ota::piece_x xrs 11]
    ota::hwire metal2 $x_piece [ota::get xcpn cx] $y_vbpc 0.4
    set x [ota::strip_x xcnp 1]
    ota::stack $x [expr {$y_casc - 3}]
    ota::vwire metal3 $x $y_vbpc [expr {$y_casc - 3}] 0.6
    ota::via2 $x $y_vbpc
    ota::via2 $x_piece $y_vbpc
    ota::vwire metal3 $x_piece [ota::head_y xrs bot] $y_vbpc 0.6
    ota::stack $x_piece [ota::head_y xrs bot]

    # x to the mirror gates and xrs
    set y_x [ota::contact_y xmpp top]
    foreach m {xmpp xmpn} {ota::via1 [ota::get $m cx] $y_x}
    ota::via1 [ota::strip_x xcpp 1] [expr {$y_load + 2}]
    ota::vwire metal2 [ota::strip_x xcpp 1] [expr {$y_load + 2}] $y_x 0.4
    set x_piece [ota::piece_x xrs 0]
    ota::hwire metal2 $x_piece [ota::get xmpn cx] $y_x 0.4
    ota::via2 $x_piece $y_x
    ota::vwire metal3 $x_piece [ota::head_y xrs bot] $y_x 0.6
    ota::stack $x_piece [ota::head_y xrs bot]

    # rp3 to xrrp
    set x [ota::piece_x xrrp 21]
    ota::via1 $x [ota::head_y xrrp top]
    ota::vwire metal2 $x [ota::head_y xrrp top] $y_rp3 0.4
    ota::hwire metal2 $x [ota::strip_x xrep 3] $y_rp3 0.4
    ota::vwire metal2 [ota::strip_x xrep 3] $y_rp3 [expr {$y_rep - 1}] 0.4
    ota::via1 [ota::strip_x xrep 3] [expr {$y_rep - 1}]

    # xrrp to vss
    ota::vwire metal1 [ota::piece_x xrrp 0] [ota::head_y xrrp top] [ota::ring_y xrrp top] 0.25

    # ========================================================================
    # Output
    # ========================================================================

    # out climbs the right edge, well away from the inn bus
    set x [ota::strip_x xcnn 0]
    ota::stack $x [expr {$y_casc - 3}]
    ota::vwire metal3 $x $y_load [expr {$y_casc - 3}] 0.6
    ota::hwire metal3 $x [ota::strip_x xcpn 1] $y_load 0.6
    ota::stack [ota::strip_x xcpn 1] $y_load
    ota::via2 $x $y_out
    ota::hwire metal2 $x $x_out $y_out 0.5
    ota::via2 $x_out $y_out
    ota::vwire metal3 $x_out $y_out [expr {$y_top - 0.5}] 1.0

    # ========================================================================
    # Rails and ports
    # ========================================================================

    ota::rect metal2 $x_left 0 $x_right 2
    ota::rect metal2 $x_left 3 $x_right 5

    ota::rect metal3 -21 [expr {$y_gate_low - 0.3}] -19 $y_top
    ota::via2 -20 $y_gate_low
    ota::rect metal3 19 [expr {$y_gate_low - 0.3}] 21 $y_top
    ota::via2 20 $y_gate_low

    foreach {port layer x1 y1 x2 y2} [list \
            vdd metal2 $x_left 0 $x_right 2 \
            vss metal2 $x_left 3 $x_right 5 \
            inp metal3 -21 [expr {$y_top - 2}] -19 $y_top \
            inn metal3  19 [expr {$y_top - 2}]  21 $y_top \
            out metal3 [expr {$x_out - 0.5}] [expr {$y_top - 2}] [expr {$x_out + 0.5}] $y_top \
            ib  metal2 $x_left [expr {[ota::contact_y xtail_u top] - 0.45}] \
                [expr {$x_left + 1.4}] [expr {[ota::contact_y xtail_u top] + 0.45}]] {
        ota::rect $layer $x1 $y1 $x2 $y2
        label $port c $layer
        port make [expr {[lsearch {vdd vss inp inn out ib} $port] + 1}]
    }
}

ota::draw
select clear
writeall force
