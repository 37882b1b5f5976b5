* ============================================================================
* thd.sp    distortion of a 5 mVpp, 100 Hz differential input
* ============================================================================

.include benches/frontend.inc

vdd   vdd   0 {vdd}
vrst  rst_n 0 {vdd}
vtm1  tm1   0 0
vtm0  tm0   0 0
vtst  tstim 0 {vdd/2}

vcm   ecm     0   {vdd/2}
velp  elp_src ecm sin(0 1.25m 100)
veln  eln_src ecm sin(0 -1.25m 100)

.control
save v(out) v(elp_src) v(eln_src)
* A 1e30 H anchor gives an ill-conditioned branch equation once the
* transient starts, so the anchors drop to 1e12 H, still open on this run's
* time scale.
foreach anchor lanchor_pa lanchor_pm lanchor_pb lanchor_na lanchor_nm lanchor_nb lanchor_p lanchor_n
  alter @$anchor[inductance] = 1e12
end
tran 10u 50m 0 10u
set wr_singlescale
set wr_vecnames
wrdata thd.dat v(out)
.endc

.end
