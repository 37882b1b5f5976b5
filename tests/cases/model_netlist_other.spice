* model_netlist_other.spice    a netlist without comtap_amp
.subckt divider in out
r1 in out 1k
.ends
