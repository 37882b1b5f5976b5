* ============================================================================
* tgate.sp    switches, decoder truth table and test-network modes
* ============================================================================

.include spice/comtap_inv.spice
.include spice/comtap_pass.spice
.include spice/comtap_tgate.spice
.include spice/comtap_tmdec.spice
.include spice/comtap_atbbuf.spice
.include spice/comtap_testnet.spice

vdd vdd 0 {vdd}
vss vss 0 0

* ----------------------------------------------------------------------------
* On-resistance across the supply
* ----------------------------------------------------------------------------
* The common level sweeps as a fraction of vdd, with 10 mV across the switch.
vlevel level 0 dc 0
bron_a ron_a 0 v = 0.005 + v(level)*(v(vdd) - 0.01) + 0.005
bron_b ron_b 0 v = 0.005 + v(level)*(v(vdd) - 0.01) - 0.005
vron_i ron_a ron_ai dc 0
xron ron_ai ron_b vdd vdd vss comtap_tgate

* ----------------------------------------------------------------------------
* Off-state leakage at mid-supply
* ----------------------------------------------------------------------------
* Both terminals near vdd/2, as S5 and S6 sit across the pseudo-resistors.
bleak_a leak_a 0 v = v(vdd)/2
bleak_b leak_b 0 v = v(vdd)/2 + 0.001
vleak_i leak_a leak_ai dc 0
xleak leak_ai leak_b vss vdd vss comtap_tgate

* ----------------------------------------------------------------------------
* Decoder with a switch on every output
* ----------------------------------------------------------------------------
* Codes step every 200 ns as rst_n tm1 tm0 = 0..7, then 7 back to restore
* (code 3) to show that rst_n overrides a test mode. The last window holds
* both mode pins at vdd/2 under reset, which must still give restore.
vrst_src rst_src 0 pwl(0 0 800n 0 801n {vdd} 1600n {vdd} 1601n 0)
vtm1_src tm1_src 0 pwl(0 0 400n 0 401n {vdd} 800n {vdd} 801n 0 1200n 0 1201n {vdd}
+   1800n {vdd} 1801n {vdd/2})
vtm0_src tm0_src 0 pwl(0 0 200n 0 201n {vdd} 400n {vdd} 401n 0 600n 0 601n {vdd}
+   800n {vdd} 801n 0 1000n 0 1001n {vdd} 1200n {vdd} 1201n 0 1400n 0 1401n {vdd}
+   1800n {vdd} 1801n {vdd/2})
rrst_src rst_src rst_n 1k
rtm1_src tm1_src tm1   1k
rtm0_src tm0_src tm0   1k
cpin_rst rst_n 0 50f
cpin_tm1 tm1   0 50f
cpin_tm0 tm0   0 50f

xdec vdd vss rst_n tm1 tm0 s1 s2 s3 s4 s56 s7 s8 s9 busen comtap_tmdec

bload_mid load_mid 0 v = v(vdd)/2
xload1  load_mid l1  s1    vdd vss comtap_tgate
xload2  load_mid l2  s2    vdd vss comtap_tgate
xload3  load_mid l3  s3    vdd vss comtap_tgate
xload4  load_mid l4  s4    vdd vss comtap_tgate
xload56 load_mid l56 s56   vdd vss comtap_tgate
xload7  load_mid l7  s7    vdd vss comtap_tgate
xload8  load_mid l8  s8    vdd vss comtap_tgate
xload9  load_mid l9  s9    vdd vss comtap_tgate
xloadb  load_mid lb  busen vdd vss comtap_tgate

* Each far side also has 1 GOhm to ground: a node held only by off switches
* leaks too little at ss and 0 C for the operating point to converge.
cl1   l1   0 1p
cl2   l2   0 1p
cl3   l3   0 1p
cl4   l4   0 1p
cl56  l56  0 1p
cl7   l7   0 1p
cl8   l8   0 1p
cl9   l9   0 1p
clb   lb   0 1p
rl1   l1   0 1g
rl2   l2   0 1g
rl3   l3   0 1g
rl4   l4   0 1g
rl56  l56  0 1g
rl7   l7   0 1g
rl8   l8   0 1g
rl9   l9   0 1g
rlb   lb   0 1g

* ----------------------------------------------------------------------------
* Test network under a second decoder
* ----------------------------------------------------------------------------
* Mode pins are static here. A dc sweep of code steps through restore, normal,
* offset-output, offset-reference and gain.
vcode      code      0 dc 0
brst_net   rst_net   0 v = v(vdd) * (v(code) > 0.5 ? 1 : 0)
btm1_net   tm1_net   0 v = v(vdd) * (v(code) > 2.5 ? 1 : 0)
btm0_net   tm0_net   0 v = v(vdd) * (v(code) > 3.5 ? 1 : (v(code) > 1.5 ? (v(code) < 2.5 ? 1 : 0) : 0))
xdec_net vdd vss rst_net tm1_net tm0_net n1 n2 n3 n4 n56 n7 n8 n9 nbusen comtap_tmdec

* out 50 mV above vmid, electrodes 300 mV apart through 51 kOhm || 47 nF
bnet_mid   net_mid   0 v = v(vdd)/2
bnet_out   net_out   0 v = v(vdd)/2 + 0.05
bnet_elp   elp_src   0 v = v(vdd)/2 + 0.15
bnet_eln   eln_src   0 v = v(vdd)/2 - 0.15
bnet_tstim tstim_src 0 v = v(vdd)/2 + 0.02
relp       elp_src   elp   51k
celp       elp_src   elp   47n
reln       eln_src   eln   51k
celn       eln_src   eln   47n
rtstim     tstim_src tstim 1k

* Bias block's switched sink, 0.5 uA while busen is high.
bnet_ib    net_ib    0 i = 0.5u * v(nbusen) / v(vdd)

xnet vdd vss elp eln tstim net_mid net_out ptp ptn atb n1 n2 n3 n4 n7 n8 nbusen net_ib comtap_testnet
cptp       ptp       0     20p
rptp       ptp       0     1g
cptn       ptn       0     20p
rptn       ptn       0     1g
catb       atb       0     50p
ratb       atb       0     1meg

.control
save vdd ron_a ron_b vron_i#branch vleak_i#branch
+    s1 s2 s3 s4 s56 s7 s8 s9 busen
+    net_mid net_out elp eln tstim ptp ptn atb

* ----------------------------------------------------------------------------
* On-resistance
* ----------------------------------------------------------------------------
dc vlevel 0 1 0.01
let ron = (v(ron_a) - v(ron_b)) / abs(i(vron_i))
let ron_max_kohm = vecmax(ron) / 1e3
let ron_min_kohm = vecmin(ron) / 1e3
echo "ron_max_kohm = $&ron_max_kohm"
echo "ron_min_kohm = $&ron_min_kohm"

* ----------------------------------------------------------------------------
* Off-state leakage
* ----------------------------------------------------------------------------
op
let leak_fa = abs(i(vleak_i)) * 1e15
echo "leak_fa = $&leak_fa"

* ----------------------------------------------------------------------------
* Test network in each mode
* ----------------------------------------------------------------------------
dc vcode 0 4 1

* Sources that ptp, ptn and atb must follow in each mode: 1 the electrode,
* 2 vmid, 3 tstim, 4 out, 0 ground through the bus load. The bus tolerance
* covers the buffer offset.
compose mode_ptp values 1 1 2 2 3
compose mode_ptn values 1 1 2 2 2
compose mode_atb values 0 0 4 2 4
let mode_errors = 0
let m = 0
while m lt 5
  compose level_ptp values 0 v(elp)[m] v(net_mid)[m] v(tstim)[m] v(net_out)[m]
  compose level_ptn values 0 v(eln)[m] v(net_mid)[m] v(tstim)[m] v(net_out)[m]
  let source_ptp = mode_ptp[m]
  let source_ptn = mode_ptn[m]
  let source_atb = mode_atb[m]
  if abs(v(ptp)[m] - level_ptp[source_ptp]) gt 1e-3
    let mode_errors = mode_errors + 1
  end
  if abs(v(ptn)[m] - level_ptn[source_ptn]) gt 1e-3
    let mode_errors = mode_errors + 1
  end
  if abs(v(atb)[m] - level_ptp[source_atb]) gt 10e-3
    let mode_errors = mode_errors + 1
  end
  let m = m + 1
end
echo "mode_errors = $&mode_errors"

* ----------------------------------------------------------------------------
* Truth table
* ----------------------------------------------------------------------------
tran 0.1n 2000n
linearize
let supply = v(vdd)[0]
let half = supply / 2

* expected levels, one entry per window: codes 0..7, code 3, mid-level pins
compose want_s1    values 1 1 1 1 1 0 0 0 1 1
compose want_s2    values 0 0 0 0 0 1 1 0 0 0
compose want_s3    values 0 0 0 0 0 0 0 1 0 0
compose want_s4    values 0 0 0 0 0 1 1 1 0 0
compose want_s56   values 1 1 1 1 0 1 1 0 1 1
compose want_s7    values 0 0 0 0 0 1 0 1 0 0
compose want_s8    values 0 0 0 0 0 0 1 0 0 0
compose want_s9    values 1 1 1 1 0 0 0 0 1 1
compose want_busen values 0 0 0 0 0 1 1 1 0 0

let errors = 0
let rail_error = 0
let step = time[1] - time[0]
let k = 0
while k lt 10
  let index = floor(((k + 1) * 200e-9 - 10e-9) / step + 0.5)
  foreach out s1 s2 s3 s4 s56 s7 s8 s9 busen
    let level = v($out)[index]
    let high = level gt half
    let want = want_$out
    if high ne want[k]
      let errors = errors + 1
    end
    let miss = abs(level - want[k] * supply)
    if miss gt rail_error
      let rail_error = miss
    end
  end
  let k = k + 1
end
let decoder_errors = errors
let rail_error_mv = rail_error * 1e3
echo "decoder_errors = $&decoder_errors"
echo "rail_error_mv = $&rail_error_mv"
.endc

.end
