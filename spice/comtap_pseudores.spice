* ============================================================================
* comtap_pseudores.spice    four-device pfet pseudo-resistor
* ============================================================================
* Two back-to-back pairs in series. Each pair has its own well, tied with both
* gates to the pair's middle node, so one junction is always reverse biased
* whichever way the current flows. Above about 50 C the drain junctions, not
* the channels, set the resistance, so only the device count and the drain
* diffusion size raise it. The wells' junctions to the substrate are not
* extracted from layout, so the benches add them. The inner nodes are ports,
* so that a bench reaches them by one name on the schematic and on the
* extracted core.
*
* The middle node is held on vss, and the well on b is held by capacitors at
* half the swing of b. A well that stays put while one of its junctions
* swings charges through that junction forward and discharges only through
* reverse leakage, so it pumps charge into a and shifts out by 0.1 to 0.18 V
* under a 5 mVpp input. With the middle quiet and the well midway, both
* junctions on b see half the swing, their rectified offsets cancel, and
* the junctions on a see almost none, so no harmonic current reaches a. The
* capacitor to b exceeds the one to vss by the well's own capacitance to the
* substrate, so a must be the summing node and b the driven one.

.subckt comtap_pseudores a b well_a middle well_b vss

* pair on a
xp1 a      well_a well_a well_a sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum drain on a
xp2 middle well_a well_a well_a sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum drain on middle

* pair on b
xp3 middle well_b well_b well_b sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp4 b      well_b well_b well_b sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold of the middle node, top plate on middle
xhold middle vss sky130_fd_pr__cap_mim_m3_1 w=2.55 l=6.4   $ 36 fF, the room beside the well divider

* divider of the well on b, top plates on the well
xcb_b well_b b   sky130_fd_pr__cap_mim_m3_1 w=2 l=3.85   $ minimum plate plus the well's share to the substrate
xcb_s well_b vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2      $ minimum plate

.ends comtap_pseudores
