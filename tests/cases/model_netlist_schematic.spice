* model_netlist_schematic.spice    comtap_amp as drawn in its schematic
.subckt comtap_amp vdd vss ptp ptn vmid out s56n s56p ib
xarr ptp ptn inp inn out vmid vss comtap_caparray
xota vdd vss inp inn out ib       comtap_ota
.ends comtap_amp
