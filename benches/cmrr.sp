* ============================================================================
* cmrr.sp    common-mode rejection at 50 Hz, schematic core
* ============================================================================
* CMRR is judged on the schematic, so the core is wired here from its
* schematic cells, and the front end around it as in comtap.spice. Keep both
* in step with comtap_amp.spice and comtap.spice. The core's wire loads are
* estimates, equal on both sides.

.include spice/comtap_inv.spice
.include spice/comtap_pass.spice
.include spice/comtap_tgate.spice
.include spice/comtap_ota.spice
.include spice/comtap_pseudores.spice
.include spice/comtap_caparray.spice
.include spice/comtap_bias.spice
.include spice/comtap_refbuf.spice
.include spice/comtap_midref.spice
.include spice/comtap_atbbuf.spice
.include spice/comtap_testnet.spice
.include spice/comtap_tmdec.spice

.subckt cmrr_amp vdd vss ptp ptn vmid out s56n s56p ib
xarr ptp ptn inp inn out vmid vss comtap_caparray
xota vdd vss inp inn out ib       comtap_ota
xprp inp vmid prp_well_a prp_middle prp_well_b vss comtap_pseudores
xprn inn out  prn_well_a prn_middle prn_well_b vss comtap_pseudores
xs5  inp vmid s56n s56p vdd vss comtap_pass
xs6  inn out  s56n s56p vdd vss comtap_pass
cw_inp inp vss 70f
cw_inn inn vss 70f
cw_out out vss 50f
.ends cmrr_amp

.subckt cmrr_frontend vdd vss elp eln out tm1 tm0 rst_n tstim atb
xbias vdd vss busen ib_ota ib_ref ib_mid ib_bus                              comtap_bias
xmid  vdd vss s9 ib_ref ib_mid vmid                                          comtap_midref
xamp  vdd vss ptp ptn vmid out s56 s56b ib_ota                               cmrr_amp
xdrv  s56 s56b vdd vss                                                       comtap_inv
xtest vdd vss elp eln tstim vmid out ptp ptn atb s1 s2 s3 s4 s7 s8 busen ib_bus  comtap_testnet
xdec  vdd vss rst_n tm1 tm0 s1 s2 s3 s4 s56 s7 s8 s9 busen                   comtap_tmdec
cw_vmid vmid vss 100f
cw_ptp  ptp  vss 30f
cw_ptn  ptn  vss 30f
.ends cmrr_frontend

xdut vdd 0 elp eln out tm1 tm0 rst_n tstim atb cmrr_frontend

.include benches/fixture.inc

vdd   vdd   0 {vdd}
vrst  rst_n 0 {vdd}
vtm1  tm1   0 0
vtm0  tm0   0 0
vtst  tstim 0 {vdd/2}

vcm   ecm     0   dc {vdd/2} ac 0
velp  elp_src ecm dc 0 ac 0.5
veln  eln_src ecm dc 0 ac 0.5 180

.control
op
let idd_ua = -i(vdd) * 1e6
echo "idd_ua = $&idd_ua"

ac lin 1 50 50
let differential = mag(v(out))
set first = $curplot

alter @velp[acmag] = 0
alter @veln[acmag] = 0
alter @vcm[acmag] = 1
ac lin 1 50 50
let common = mag(v(out))

let cmrr_db = db({$first}.differential / common)
echo "cmrr_db = $&cmrr_db"
.endc

.end
