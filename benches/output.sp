* ============================================================================
* output.sp    linear output swing and slew rate, normal mode
* ============================================================================
* A differential ramp of 12 mV per ms takes out from vmid into each rail. The
* swing ends where the incremental gain along the ramp has fallen 1 dB below
* its value where out crosses vmid. A differential step from -0.4 V to
* +0.4 V and back, with 100 ns edges, then drives out from rail to rail. A
* step that only spans vmid +- 0.3 V would settle linearly, because the OTA
* sees 1/131 of the output error, and would measure the bandwidth rather than
* the slew. Half or 1.5 times this step moves the slew rate by 5 % and 1 %.
* The slew rate is taken from 10 % to 90 % of vmid +- 0.3 V.

.include benches/frontend.inc

vdd   vdd   0 {vdd}
vrst  rst_n 0 {vdd}
vtm1  tm1   0 0
vtm0  tm0   0 0
vtst  tstim 0 {vdd/2}

* differential levels and timing
.param ramp_v      = 12m
.param ramp_t      = 1m
.param step_v      = 0.4
.param edge        = 100n
.param t_ramp_up   = 50u
.param t_ramp_down = {t_ramp_up + ramp_t}
.param t_step_low  = {t_ramp_down + 2 * ramp_t}
.param t_step_rise = {t_step_low + 20u}
.param t_step_fall = {t_step_rise + 50u}
.param t_stop      = {t_step_fall + 50u}

.csparam ramp_v      = {ramp_v}
.csparam ramp_t      = {ramp_t}
.csparam t_ramp_up   = {t_ramp_up}
.csparam t_ramp_down = {t_ramp_down}
.csparam t_step_low  = {t_step_low}
.csparam t_step_rise = {t_step_rise}
.csparam t_step_fall = {t_step_fall}
.csparam t_stop      = {t_stop}

* electrodes, half the differential input each
vcm   ecm     0   {vdd/2}
velp  elp_src ecm pwl(0 0  {t_ramp_up} 0  {t_ramp_down} {ramp_v/2}  {t_step_low} {-ramp_v/2}
+                     {t_step_low + edge} {-step_v/2}  {t_step_rise} {-step_v/2}
+                     {t_step_rise + edge} {step_v/2}  {t_step_fall} {step_v/2}
+                     {t_step_fall + edge} {-step_v/2})
veln  eln_src ecm pwl(0 0  {t_ramp_up} 0  {t_ramp_down} {-ramp_v/2}  {t_step_low} {ramp_v/2}
+                     {t_step_low + edge} {step_v/2}  {t_step_rise} {step_v/2}
+                     {t_step_rise + edge} {-step_v/2}  {t_step_fall} {-step_v/2}
+                     {t_step_fall + edge} {step_v/2})

.control
op
let idd_ua = -i(vdd) * 1e6
echo "idd_ua = $&idd_ua"

save v(out) v(xdut.vmid) v(elp_src) v(eln_src)
* A 1e30 H anchor gives an ill-conditioned branch equation once the
* transient starts, so the anchors drop to 1e12 H, still open on this run's
* time scale.
foreach anchor lanchor_pa lanchor_pm lanchor_pb lanchor_na lanchor_nm lanchor_nb lanchor_p lanchor_n
  alter @$anchor[inductance] = 1e12
end
tran 2u $&t_stop
set wr_singlescale
set wr_vecnames
wrdata output.dat v(out) v(xdut.vmid) v(elp_src) v(eln_src)

* slew rate
* vmid moves by up to 20 mV while out slews, so both levels refer to its
* value at rest.
meas tran vmid_rest avg v(xdut.vmid) from=0 to=$&t_ramp_up
let vout = v(out) - vmid_rest
meas tran rise_start when vout=-0.24 rise=1 from=$&t_step_rise
meas tran rise_end   when vout=0.24  rise=1 from=$&t_step_rise
meas tran fall_start when vout=0.24  fall=1 from=$&t_step_fall
meas tran fall_end   when vout=-0.24 fall=1 from=$&t_step_fall
let slew_rise_v_per_us = 0.48 / (rise_end - rise_start) / 1e6
let slew_fall_v_per_us = 0.48 / (fall_end - fall_start) / 1e6
echo "slew_rise_v_per_us = $&slew_rise_v_per_us"
echo "slew_fall_v_per_us = $&slew_fall_v_per_us"

* output swing
* The derivative is taken on a uniform 2 us grid. Its reference is the mean
* over +- 40 us about the crossing of vmid, and the first 200 us of the ramp
* are skipped while out builds up its lag. At 70 C the open S6 leaks into
* inn while out is within 0.3 V of vdd, which lowers the slope there and
* leaves out some 0.45 V low after the clip. The incremental gain does not
* depend on that shift, so the negative swing is still read on the way down.
set vmid_level = $&vmid_rest
linearize v(out)
let vout = v(out) - $vmid_level
let gain = abs(deriv(vout)) * ramp_t / ramp_v
meas tran cross_mid when vout=0 fall=1 from=$&t_ramp_down
let mid_from = cross_mid - 40u
let mid_to = cross_mid + 40u
meas tran gain_mid avg gain from=$&mid_from to=$&mid_to
let gain_limit = gain_mid * 0.891251
let pos_from = t_ramp_up + 200u
meas tran pos_end when gain=$&gain_limit fall=1 from=$&pos_from to=$&t_ramp_down
meas tran neg_end when gain=$&gain_limit fall=1 from=$&cross_mid to=$&t_step_low
meas tran pos_level find vout at=$&pos_end
meas tran neg_level find vout at=$&neg_end
let swing_pos_v = pos_level
let swing_neg_v = -neg_level
echo "swing_pos_v = $&swing_pos_v"
echo "swing_neg_v = $&swing_neg_v"
.endc

.end
