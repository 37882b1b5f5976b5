* ============================================================================
* function.sp    whole front end from restore into normal mode
* ============================================================================
* A 2 mVpp, 40 Hz differential tone rides on a 300 mV half-cell offset and
* 100 mVpp of 50 Hz common mode. The window of 100 ms holds whole periods of
* both tones.

.include benches/frontend.inc

vdd   vdd   0 {vdd}
vrst  rst_src 0 pwl(0 0 300u 0 300.1u {vdd})
* rst_n through the digital core's output impedance
* Driven straight from the source, the rising edge stopped the transient at
* ss_cold on the standard-cell decoder.
rrst  rst_src rst_n 1k
crst  rst_n   0     50f
vtm1  tm1   0 0
vtm0  tm0   0 0
vtst  tstim 0 {vdd/2}

vcm   ecm     0   sin({vdd/2} 50m 50)
velp  elp_src ecm sin(150m 0.5m 40)
veln  eln_src ecm sin(-150m -0.5m 40)

.control
save v(out) v(elp_src) v(eln_src) v(ecm)
* A 1e30 H anchor gives an ill-conditioned branch equation once the
* transient starts, so the anchors drop to 1e12 H, still open on this run's
* time scale.
foreach anchor lanchor_pa lanchor_pm lanchor_pb lanchor_na lanchor_nm lanchor_nb lanchor_p lanchor_n
  alter @$anchor[inductance] = 1e12
end
tran 20u 125.3m 0 20u
set wr_singlescale
set wr_vecnames
wrdata function.dat v(out) v(elp_src) v(eln_src) v(ecm)
.endc

.end
