# ============================================================================
# comtap_pseudores.tcl    four-device pfet pseudo-resistor
# ============================================================================

source [file join [file dirname [info script]] devices.tcl]

fresh comtap_pseudores

# two back-to-back pairs, each in its own well
# Each pair is one two-finger device: the shared centre strip is the well
# node and the outer strips are the two ends. Their wells sit 1.75 um apart.
foreach {name x} {xpa 0 xpb 1000} {
    device pfet_01v8 $name $x 0 w 0.42 l 0.5 nf 2 topc 1 botc 0

    # gates, centre strip and well ring on li
    rect locali [expr {$x - 129}] 53 [expr {$x + 129}] 87
    rect locali [expr {$x - 17}]  0  [expr {$x + 17}]  53
    rect locali [expr {$x - 17}]  87 [expr {$x + 17}]  160
}

# middle node and ends
rect metal1 135   -78 865  6
rect metal1 -450  -78 -135 6
rect metal1 1135  -78 1450 6

net well_a locali -17  87 17  160
net well_b locali 983 87 1017 160
net middle metal1 400 -78 600 6

pin a metal1 1 -450 -78 -400 6
pin b metal1 2 1400 -78 1450 6

writeall force
