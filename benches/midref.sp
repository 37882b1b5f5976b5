* ============================================================================
* midref.sp    mid-supply filter corner, restore release and current
* ============================================================================

.include spice/comtap_inv.spice
.include spice/comtap_pass.spice
.include spice/comtap_tgate.spice
.include spice/comtap_bias.spice
.include spice/comtap_refbuf.spice
.include spice/comtap_midref.spice

.param tramp    = 1m
.param trelease = 1m

* ----------------------------------------------------------------------------
* Supply and restore
* ----------------------------------------------------------------------------
* The supply is flat for the operating point and ramps from 0 V in 1 ms for
* the transient. S9 follows the supply until it is released at 1 ms.
vdd    vdd    0 dc {vdd} pwl(0 0 {tramp} {vdd})
vss    vss    0 0
vs9    s9_src 0 dc 0 pwl(0 0 {tramp} {vdd} {trelease} {vdd} {trelease + 1u} 0)
rs9    s9_src s9 1k
cs9    s9     vss 20f
vbusen busen  0 0

* ----------------------------------------------------------------------------
* Bias and reference
* ----------------------------------------------------------------------------
xbias  vdd vss busen ib_ota ib_ref ib_mid ib_bus comtap_bias
xd_ota ib_ota ib_ota vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

vmeas  vdd vdd_mid 0
xmid   vdd_mid vss s9 ib_ref ib_mid vmid comtap_midref
cload  vmid vss 1p

* Small-signal current into the divider tap, zero in the transient
itap   vss xmid.tap dc 0 ac 1n

.control
save vdd vmid s9 xmid.tap xmid.filt vmeas#branch

* ----------------------------------------------------------------------------
* Filter corner with S9 open
* ----------------------------------------------------------------------------
op
let ib_ref_ua = @m.xbias.xref.msky130_fd_pr__nfet_01v8[id] * 1e6
echo "ib_ref_ua = $&ib_ref_ua"
ac dec 40 0.01 1k
let h_db = db(v(xmid.filt) / v(xmid.tap))
let h_db = h_db - h_db[0]
meas ac fc_hz when h_db = -3 cross = 1

* ----------------------------------------------------------------------------
* Ramp and release
* ----------------------------------------------------------------------------
option method=gear
tran 1u 12m 0 20u
meas tran vmid_early find v(vmid) at = 9.9m
meas tran vmid_v     find v(vmid) at = 10m
meas tran vmid_late  find v(vmid) at = 10.1m
let slope_mv_per_s = (vmid_late - vmid_early) / 0.2e-3 * 1e3
echo "slope_mv_per_s = $&slope_mv_per_s"

* Supply current of the reference, its buffer and their bias diodes
let drawn = i(vmeas)
let i_ua = drawn[length(drawn) - 1] * 1e6
echo "i_ua = $&i_ua"
.endc

.end
