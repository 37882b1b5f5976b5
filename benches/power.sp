* ============================================================================
* power.sp    normal-mode supply power from a transient
* ============================================================================

.include benches/frontend.inc

vdd   vdd   0 {vdd}
vrst  rst_n 0 {vdd}
vtm1  tm1   0 0
vtm0  tm0   0 0
vtst  tstim 0 {vdd/2}

vcm   ecm     0   {vdd/2}
velp  elp_src ecm 0
veln  eln_src ecm 0

.control
* A 1e30 H anchor gives an ill-conditioned branch equation once the
* transient starts, so the anchors drop to 1e12 H, still open on this run's
* time scale.
foreach anchor lanchor_pa lanchor_pm lanchor_pb lanchor_na lanchor_nm lanchor_nb lanchor_p lanchor_n
  alter @$anchor[inductance] = 1e12
end
tran 2u 1m
meas tran supply_current avg i(vdd) from=0.2m to=1m
let p_uw = -supply_current * @vdd[dc] * 1e6
echo "p_uw = $&p_uw"
.endc

.end
