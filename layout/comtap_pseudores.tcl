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

# ============================================================================
# Middle hold and well divider
# ============================================================================
# Both sit below the pairs, clear of the restore switch beside b and of its
# summing tap line 9.8 um down. The helpers live in their own namespace,
# because layout/comtap_amp.tcl sources this file beside its own.

namespace eval pseudores {}

proc pseudores::cut {via size pad lower upper x y} {
    set h [expr {$pad / 2.0}]
    rect $lower [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect $upper [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    set h [expr {$size / 2.0}]
    rect $via [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# capm with its contact and metal4 cover, width along x
proc pseudores::plate {x0 y0 x1 y1} {
    rect mimcap        $x0 $y0 $x1 $y1
    rect mimcapcontact [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
    rect metal4        [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
}

# bottom plates, vss in one piece for the hold of the middle node and the
# well's capacitor to vss
# A bottom plate keeps 1.2 um from any other metal3 and a capm 1.34 um, which
# sets the gaps to the well stacks, to the summing trunk and between plates.
rect metal3  0.85 -7.85  3.15 -3.7
rect metal3  2.65 -3.7   3.15 -2.4
rect metal3  2.65 -2.95  6.15 -2.4
rect metal3 -3.2  -11.5 -0.35 -2.45
rect metal3 -3.2  -11.5  3.7  -9.05

# vss screen beside plate b toward the restore switch, on a metal2 sheet
# under the plate
# Without it Magic puts some 0.1 fF between plate b and the switch's summing
# side 2 um away, which adds to the feedback capacitor.
rect metal2 0.3   -9.5   4.85  -1.6
rect via2   0.71  -9.4   0.99  -9.12
rect metal3 0.645 -9.465 1.055 -9.055
rect metal3 4.35  -7.9   4.85  -4.15
pseudores::cut via2 0.28 0.5 metal2 metal3 4.6 -7.6

# hold of the middle node (2.55 x 6.4), capacitors of the well to b (2 x 3.85)
# and to vss (2 x 2)
pseudores::plate -3.05 -9.0   -0.5  -2.6
pseudores::plate  1.0  -7.7    3.0  -3.85
pseudores::plate  1.55 -11.35  3.55 -9.35

# well stack, li ring to metal4, and the metal4 bar over both top plates
rect mcon 4.215 -0.955 4.385 -0.785
pseudores::cut via1 0.26 0.42 metal1 metal2 4.3 -0.87
pseudores::cut via2 0.28 0.5  metal2 metal3 4.3 -0.87
pseudores::cut via3 0.32 0.6  metal3 metal4 4.3 -0.87
rect metal4 2.4 -11.15 3.0 -0.57
rect metal4 2.4 -1.17  4.6 -0.57

# middle stack, metal1 strip to metal4, over to the hold's top plate
rect metal1 1.35 -1.08 1.65 -0.39
pseudores::cut via1 0.26 0.42 metal1 metal2 1.5 -0.87
pseudores::cut via2 0.28 0.5  metal2 metal3 1.5 -0.87
pseudores::cut via3 0.32 0.6  metal3 metal4 1.5 -0.87
rect metal4 -2.0 -1.17 1.8 -0.57
rect metal4 -2.0 -2.8 -1.4 -0.57

# b down to its plate
pseudores::cut via1 0.26 0.42 metal1 metal2 5.9 -0.18
rect metal2 5.75 -2.675 6.05 -0.18
pseudores::cut via2 0.28 0.5 metal2 metal3 5.9 -2.675

# substrate tap under the vss plate
# The core ties the plate to its vss rail in metal at the vss pin. The tap
# only adds a local substrate contact.
rect psubdiff     0.645 -11.205 1.055 -10.795
rect psubdiffcont 0.765 -11.085 0.935 -10.915
rect locali       0.645 -11.205 1.055 -10.795
rect mcon         0.765 -11.085 0.935 -10.915
pseudores::cut via1 0.26 0.42 metal1 metal2 0.85 -11.0
pseudores::cut via2 0.28 0.5  metal2 metal3 0.85 -11.0

pin a      metal1 1 -2.25  -0.39 -2     0.03
pin b      metal1 2  7     -0.39  7.25  0.03
pin well_a locali 3 -0.085  0.435 0.085 0.8
pin middle metal1 4  2     -0.39  3     0.03
pin well_b locali 5  4.915  0.435 5.085 0.8
pin vss    metal3 6  0.4   -11.45 1.3   -11.3

writeall force
