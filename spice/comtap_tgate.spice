* ============================================================================
* comtap_tgate.spice    transmission gate with local enable inverter
* ============================================================================
* Low-Vt devices on both sides, so Vth,n + |Vth,p| stays well under 1.4 V at
* ss and 0 C and the gate has no dead zone at mid-supply.

.subckt comtap_tgate a b en vdd vss

xinv  en enb vdd vss      comtap_inv
xpass a  b   en  enb vdd vss comtap_pass

.ends comtap_tgate
