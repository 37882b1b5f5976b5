* ============================================================================
* frontend.inc    comtap instance, electrodes and loads
* ============================================================================

.include spice/comtap_inv.spice
.include spice/comtap_pass.spice
.include spice/comtap_tgate.spice
.include spice/comtap_ota.spice
.include spice/comtap_pseudores.spice
.include spice/comtap_caparray.spice
.include spice/comtap_amp.spice
.include spice/comtap_bias.spice
.include spice/comtap_refbuf.spice
.include spice/comtap_midref.spice
.include spice/comtap_atbbuf.spice
.include spice/comtap_testnet.spice
.include spice/comtap_tmdec.spice
.include spice/comtap.spice

xdut vdd 0 elp eln out tm1 tm0 rst_n tstim atb comtap

.include benches/fixture.inc
