* ============================================================================
* comtap_pass.spice    complementary pass gate, separate gates
* ============================================================================
* Off-state leakage at 70 C is set by the diffusions, not the channels. The
* n+ to p-well junction sinks current from each terminal and the p+ to n-well
* junction sources it, so a minimum NMOS beside a wide PMOS leaves a small net
* leak on a mid-supply node (under 20 fA at ff and 70 C).

.subckt comtap_pass a b gn gp vdd vss

xpass_n a gn b vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15  ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, n+ junction leak dominates at 70 C
xpass_p a gp b vdd sky130_fd_pr__pfet_01v8_lvt w=4.0  l=0.35  ad=1.16   as=1.16   pd=8.58 ps=8.58   $ sets Ron at mid-supply, offsets the n+ leak

.ends comtap_pass
