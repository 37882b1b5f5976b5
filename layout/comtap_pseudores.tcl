# ============================================================================
# comtap_pseudores.tcl    four-device pfet pseudo-resistor
# ============================================================================

source [file join [file dirname [info script]] devices.tcl]

fresh comtap_pseudores

# two back-to-back pairs, each in its own well
# Each pair is one two-finger device: the shared centre strip is the well
# node and the outer strips are the two ends. The wells sit 1.75 um apart.
foreach {name x} {xpa 0 xpb 5} {
    device pfet_01v8 $name $x 0 w 0.42 l 0.5 nf 2 topc 1 botc 0

    # gates, centre strip and well ring on li
    rect locali [expr {$x - 0.645}] 0.265 [expr {$x + 0.645}] 0.435
    rect locali [expr {$x - 0.085}] 0     [expr {$x + 0.085}] 0.265
    rect locali [expr {$x - 0.085}] 0.435 [expr {$x + 0.085}] 0.8
}

# middle node and ends
rect metal1  0.675 -0.39  4.325 0.03
rect metal1 -2.25  -0.39 -0.675 0.03
rect metal1  5.675 -0.39  7.25  0.03

pin a      metal1 1 -2.25  -0.39 -2     0.03
pin b      metal1 2  7     -0.39  7.25  0.03
pin well_a locali 3 -0.085  0.435 0.085 0.8
pin middle metal1 4  2     -0.39  3     0.03
pin well_b locali 5  4.915  0.435 5.085 0.8

writeall force
