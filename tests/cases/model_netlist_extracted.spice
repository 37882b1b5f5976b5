* model_netlist_extracted.spice    excerpt of an extracted comtap_amp
.subckt comtap_amp vdd vss ptp ptn vmid out s56n s56p ib
X0 xota_cs inp xota_fp xota_cs sky130_fd_pr__pfet_01v8_lvt ad=3.625 pd=25.29 as=3.625 ps=25.29 w=25 l=1.4
X1 inn ptn sky130_fd_pr__cap_mim_m3_1 l=10 w=10
.ends
