# ============================================================================
# comtap_amp.tcl    drawn amplifier core: array, OTA, switches
# ============================================================================
# Run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/comtap_amp.tcl

set here [file dirname [file normalize [info script]]]
foreach block {comtap_pseudores comtap_pass comtap_caparray comtap_ota} {
    source [file join $here $block.tcl]
}
source [file join $here devices.tcl]

# ============================================================================
# Wiring shorthands (um)
# ============================================================================

proc cut {via size pad lower upper x y} {
    set h [expr {$pad / 2.0}]
    rect $lower [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    rect $upper [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    set h [expr {$size / 2.0}]
    rect $via [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
proc via1 {x y} {cut via1 0.26 0.42 metal1 metal2 $x $y}
proc via2 {x y} {cut via2 0.28 0.5  metal2 metal3 $x $y}
proc via3 {x y} {cut via3 0.32 0.6  metal3 metal4 $x $y}

# A block with its own origin at x y, mirrored left to right with h
proc place {cell name x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell {*}$args child 0 0
    identify $name
    select clear
}

# ============================================================================
# Floorplan
# ============================================================================
# The array sits above the OTA, both centred on x = 156.59. The strip
# between them holds S5 and the positive pseudo-resistor on the left and
# their mirror images, S6 and the negative one, on the right.

fresh comtap_amp

set centre  156.59
set array_y 180.0
set s5_x    137.0
set s5_y    163.0
set pr_x    131.0
set pr_y    174.0
proc mirror {x} {expr {2 * $::centre - $x}}

place comtap_ota       xota $centre 0
place comtap_caparray  xarr 0 $array_y
place comtap_pass      xs5  $s5_x $s5_y
place comtap_pass      xs6  [mirror $s5_x] $s5_y h
place comtap_pseudores xprp $pr_x $pr_y
place comtap_pseudores xprn [mirror $pr_x] $pr_y h

# ============================================================================
# Summing nodes, vmid and output
# ============================================================================
# inp and inn drop from the array on metal3 and turn in to the OTA pads just
# above them. Their via3 sits below the array's pad, whose via4 takes the
# pad itself. out reaches the OTA on a thin metal2 line that crosses inn
# once, at right angles and under a metal4 hop, which keeps that crossing
# under 0.1 fF of the 1 fF that out may add to inn. vmid carries the mirror
# image of that line across inp, so that both summing nodes see the same
# crossing.

foreach name {inp inn vmid out} {
    set ${name}_x [lindex $caparray::pads($name) 0]
}
set ota_inp_x [expr {$centre - 20}]
set ota_inn_x [expr {$centre + 20}]
set ota_out_x [expr {$centre + 77}]

foreach {x ota_x} [list $inp_x $ota_inp_x $inn_x $ota_inn_x] {
    rect metal3 [expr {$ota_x - 1}] 147.5 [expr {$ota_x + 1}] 152
    rect metal3 [expr {min($x, $ota_x) - 1}] 150 [expr {max($x, $ota_x) + 1}] 152
    rect metal3 [expr {$x - 1}] 150 [expr {$x + 1}] 179.5
    via3 $x 179
    rect metal4 [expr {$x - 1}] 178.5 [expr {$x + 1}] 180.5

    box [expr {$x - 1}]um 152um [expr {$x + 1}]um 158.5um
    erase metal3
    via3 $x 151.4
    via3 $x 158.8
    rect metal4 [expr {$x - 0.3}] 150.9 [expr {$x + 0.3}] 159.1
}

rect metal3 [expr {$ota_out_x - 0.5}] 147.5 [expr {$ota_out_x + 0.5}] 157.5
foreach {x end} [list $out_x $ota_out_x $vmid_x [mirror $ota_out_x]] {
    via2 $end 157
    rect metal2 [expr {min($x, $end)}] 156.85 [expr {max($x, $end)}] 157.15
    via2 $x 157
    rect metal3 [expr {$x - 1}] 156.5 [expr {$x + 1}] 182
}

net inp metal3 [expr {$inp_x - 1}] 165 [expr {$inp_x + 1}] 166
net inn metal3 [expr {$inn_x - 1}] 165 [expr {$inn_x + 1}] 166

# ============================================================================
# Restore switches and pseudo-resistors
# ============================================================================
# sign is 1 for the positive side and -1 for its mirror image.

proc switch_taps {x y sign summing driven} {
    set a [expr {$x - $sign * 0.265}]
    set b [expr {$x + $sign * 0.265}]
    via1 $a [expr {$y + 1.05}]
    rect metal2 $a [expr {$y + 0.9}] $summing [expr {$y + 1.2}]
    via2 $summing [expr {$y + 1.05}]
    via1 $b [expr {$y + 0.35}]
    rect metal2 $b [expr {$y + 0.2}] $driven [expr {$y + 0.5}]
    via2 $driven [expr {$y + 0.35}]

    # vss ring down to its rail
    set ring [expr {$x - $sign * 0.79}]
    via1 $ring [expr {$y - 0.3}]
    rect metal2 [expr {$ring - 0.16}] 159.5 [expr {$ring + 0.16}] [expr {$y - 0.3}]

    # vdd ring down to its rail on metal3
    set ring [expr {$x + $sign * 0.89}]
    via1 $ring [expr {$y + 5.0}]
    rect metal2 [expr {$ring - 0.21}] [expr {$y + 4.2}] [expr {$ring + 0.21}] [expr {$y + 5.0}]
    via2 $ring [expr {$y + 4.2}]
    rect metal3 [expr {$ring - 0.25}] 158.75 [expr {$ring + 0.25}] [expr {$y + 4.2}]
    via2 $ring 158.75

    # gates
    via1 $x [expr {$y - 1.0}]
    via1 $x [expr {$y + 7.3}]
}

proc resistor_taps {x y sign summing driven} {
    set y [expr {$y - 0.18}]
    set a [expr {$x - $sign * 2.25}]
    set b [expr {$x + $sign * 7.25}]
    set a_via [expr {$summing + $sign * 1.93}]
    set b_via [expr {$driven - $sign * 2.26}]
    rect metal1 $a [expr {$y - 0.21}] $a_via [expr {$y + 0.21}]
    via1 $a_via $y
    rect metal2 $summing [expr {$y - 0.15}] $a_via [expr {$y + 0.15}]
    via2 $summing $y
    rect metal1 $b [expr {$y - 0.21}] $b_via [expr {$y + 0.21}]
    via1 $b_via $y
    rect metal2 $driven [expr {$y - 0.15}] $b_via [expr {$y + 0.15}]
    via2 $driven $y
}

switch_taps   $s5_x          $s5_y  1 $inp_x $vmid_x
switch_taps   [mirror $s5_x] $s5_y -1 $inn_x $out_x
resistor_taps $pr_x          $pr_y  1 $inp_x $vmid_x
resistor_taps [mirror $pr_x] $pr_y -1 $inn_x $out_x

# gate lines of both switches
rect metal2 $s5_x [expr {$s5_y - 1.15}] [mirror $s5_x] [expr {$s5_y - 0.85}]
rect metal2 $s5_x [expr {$s5_y + 7.15}] [mirror $s5_x] [expr {$s5_y + 7.45}]

# ============================================================================
# Supplies and bias
# ============================================================================
# The OTA's rails are carried left, where vdd and vss rise on metal3 to the
# rails of the switches. vss also reaches the dummy frame of the array on
# metal4, because metal3 must keep 1.34 um from the MIM bottom plates. The
# switch rails run on past the inn column, so that inn crosses them as inp
# does.

rect metal2 11   0 79 2
rect metal2 19.5 3 79 5
rect metal3 11   0 13 159
via2 12 1
via2 12 158.75
rect metal2 11 158.5 [expr {$inn_x + 5}] 159.0

rect metal3 19.5 3 21.5 182.5
via2 20.5 4
via2 20.5 159.75
via3 20.5 182.1
rect metal4 19.5 181.7 21.5 183.5
rect metal2 19.5 159.5 [expr {$inn_x + 5}] 160.0

# pseudo-resistor vss ties
foreach x [list [expr {$pr_x + 0.85}] [mirror [expr {$pr_x + 0.85}]]] {
    rect metal3 [expr {$x - 0.25}] 159.5 [expr {$x + 0.25}] [expr {$pr_y - 11.3}]
    via2 $x 159.75
}

rect metal2 40 114.47 [expr {$centre - 78}] 115.37

# ============================================================================
# Ports
# ============================================================================

pin vdd  metal2 1 11     0      15     2
pin vss  metal2 2 22     3      26     5
foreach {name number} {ptp 3 ptn 4} {
    lassign $caparray::pads($name) x y
    set y [expr {$y + $array_y}]
    pin $name metal3 $number [expr {$x - 1}] [expr {$y - 1}] [expr {$x + 1}] [expr {$y + 1}]
}
pin vmid metal3 5 [expr {$vmid_x - 1}] 158 [expr {$vmid_x + 1}] 159.5
pin out  metal3 6 [expr {$out_x - 1}]  159 [expr {$out_x + 1}]  160
pin s56n metal2 7 140    [expr {$s5_y - 1.15}] 141 [expr {$s5_y - 0.85}]
pin s56p metal2 8 140    [expr {$s5_y + 7.15}] 141 [expr {$s5_y + 7.45}]
pin ib   metal2 9 40     114.47 42     115.37

select clear
writeall force
gds write comtap_amp.gds
