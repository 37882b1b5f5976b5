* ============================================================================
* restore.sp    recovery through an rst_n pulse
* ============================================================================
* The electrodes carry a 300 mV half-cell offset. rst_n is held low for
* 200 us, the minimum low time of the datasheet.

.include benches/frontend.inc

vdd   vdd   0 {vdd}

* mode 01 until 100 us, restore until 300 us, then normal mode
vrst  rst_n 0 pwl(0 {vdd} 100u {vdd} 100.1u 0 300u 0 300.1u {vdd})
vtm1  tm1   0 0
vtm0  tm0   0 pwl(0 {vdd} 100u {vdd} 100.1u 0)
vtst  tstim 0 {vdd/2}

vcm   ecm     0   {vdd/2}
velp  elp_src ecm 150m
veln  eln_src ecm -150m

.control
save v(out) v(xdut.vmid)
* A 1e30 H anchor gives an ill-conditioned branch equation once the
* transient starts, so the anchors drop to 1e12 H, still open on this run's
* time scale.
foreach anchor lanchor_pa lanchor_pm lanchor_pb lanchor_na lanchor_nm lanchor_nb lanchor_p lanchor_n
  alter @$anchor[inductance] = 1e12
end
tran 1u 1.3m

* last time out lies outside vmid +- 0.15 V
let outside = abs(v(out) - v(xdut.vmid)) gt 0.15
let restore_ms = vecmax(outside * (time - 300u)) * 1e3 + 0
echo "restore_ms = $&restore_ms"

let final = abs(v(out) - v(xdut.vmid))
let settled_mv = final[length(time) - 1] * 1e3
echo "settled_mv = $&settled_mv"
.endc

.end
