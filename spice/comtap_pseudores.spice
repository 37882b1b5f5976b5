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

.subckt comtap_pseudores a b well_a middle well_b

* pair on a
xp1 a      well_a well_a well_a sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum drain on a
xp2 middle well_a well_a well_a sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum drain on middle

* pair on b
xp3 middle well_b well_b well_b sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp4 b      well_b well_b well_b sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends comtap_pseudores
