* ============================================================================
* comtap.spice    biopotential front end with analog test access
* ============================================================================

.subckt comtap vdd vss elp eln out tm1 tm0 rst_n tstim atb

xbias vdd vss busen ib_ota ib_ref ib_mid ib_bus                              comtap_bias
xmid  vdd vss s9 ib_ref ib_mid vmid                                          comtap_midref
xamp  vdd vss ptp ptn vmid out s56 s56b ib_ota                               comtap_amp

* S5 and S6 gate driver, kept outside the drawn core
xdrv  s56 s56b vdd vss                                                       comtap_inv

xtest vdd vss elp eln tstim vmid out ptp ptn atb s1 s2 s3 s4 s7 s8 busen ib_bus  comtap_testnet
xdec  vdd vss rst_n tm1 tm0 s1 s2 s3 s4 s56 s7 s8 s9 busen                   comtap_tmdec

* wire-load estimates
cw_vmid  vmid vss 100f   $ estimate, vmid runs to the core and the test network
cw_ptp   ptp  vss 30f    $ estimate, outer plate to S1 to S3
cw_ptn   ptn  vss 30f    $ estimate, outer plate to S1 and S4

.ends comtap
