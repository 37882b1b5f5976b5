* ============================================================================
* comtap_inv.spice    gate driver inverter of a pass gate
* ============================================================================

.subckt comtap_inv in out vdd vss

xinvp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35  ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ lvt minimum length
xinvn out in vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum device

.ends comtap_inv
