* ============================================================================
* restore_peak.sp    restore released at the peak of a signal
* ============================================================================
* rst_n rises at the +2.5 mV peak of a 5 mVpp, 100 Hz differential input.
* Restore stores that level, so out then swings about vmid - 250 mV.

.include benches/frontend.inc

vdd   vdd   0 {vdd}
vrst  rst_src 0 pwl(0 0 2.5m 0 2.5001m {vdd})
* rst_n through the digital core's output impedance
* Driven straight from the source, the rising edge stopped the transient at
* ss_cold on the standard-cell decoder.
rrst  rst_src rst_n 1k
crst  rst_n   0     50f
vtm1  tm1   0 0
vtm0  tm0   0 0
vtst  tstim 0 {vdd/2}

vcm   ecm     0   {vdd/2}
velp  elp_src ecm sin(0 1.25m 100)
veln  eln_src ecm sin(0 -1.25m 100)

* A shunt of 1e15 Ohm on every node gives the logic nodes a path to ground.
* Without it the transient stopped at the rising edge of rst_n at ss_cold,
* once the pseudo-resistors gained their holds, with the 1 kOhm and 50 fF
* edge and with an edge of 1 us alike.
.option rshunt=1e15

.control
save v(out) v(xdut.vmid)
* A 1e30 H anchor gives an ill-conditioned branch equation once the
* transient starts, so the anchors drop to 1e12 H, still open on this run's
* time scale.
foreach anchor lanchor_pa lanchor_pm lanchor_pb lanchor_na lanchor_nm lanchor_nb lanchor_p lanchor_n
  alter @$anchor[inductance] = 1e12
end
tran 10u 22.5m 0 10u
let deviation = v(out) - v(xdut.vmid)
let magnitude = abs(deviation)
meas tran swing max magnitude from=2.6m to=22.5m
meas tran mean_offset avg deviation from=12.5m to=22.5m
let swing_v = swing
let mean_offset_mv = mean_offset * 1e3
echo "swing_v = $&swing_v"
echo "mean_offset_mv = $&mean_offset_mv"
.endc

.end
