* ============================================================================
* comtap_amp.spice    capacitive-feedback amplifier core
* ============================================================================
* Drawn in layout/comtap_amp.tcl. Once drawn the core carries no estimated
* wire loads, because every bench simulates its extracted netlist.

.subckt comtap_amp vdd vss ptp ptn vmid out s56n s56p ib

* capacitor array and OTA
xarr ptp ptn inp inn out vmid vss comtap_caparray
xota vdd vss inp inn out ib       comtap_ota

* pseudo-resistors, inner node on a on both sides
xprp inp vmid prp_well_a prp_middle prp_well_b vss comtap_pseudores
xprn inn out  prn_well_a prn_middle prn_well_b vss comtap_pseudores

* restore switches S5 and S6, a mirrored pair
* Both gates are ports, so a soft release can drive them from outside.
xs5 inp vmid s56n s56p vdd vss comtap_pass
xs6 inn out  s56n s56p vdd vss comtap_pass

.ends comtap_amp
