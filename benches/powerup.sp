* ============================================================================
* powerup.sp    recovery from a 1 ms supply ramp through restore
* ============================================================================
* rst_n is held low from the start until 200 us after the ramp ends, the
* minimum low time of the datasheet. The electrodes carry the 300 mV
* half-cell offset and rise with the supply, so they cannot power the part
* through S1.

.include spice/comtap_inv.spice
.include spice/comtap_pass.spice
.include spice/comtap_tgate.spice
.include spice/comtap_ota.spice
.include spice/comtap_pseudores.spice
.include spice/comtap_caparray.spice
.include spice/comtap_amp.spice
.include spice/comtap_bias.spice
.include spice/comtap_refbuf.spice
.include spice/comtap_midref.spice
.include spice/comtap_atbbuf.spice
.include spice/comtap_testnet.spice
.include spice/comtap_tmdec.spice
.include spice/comtap.spice

vdd    vdd   0 pwl(0 0 1m {vdd})
vrst   rst_n 0 pwl(0 0 1.2m 0 1.2001m {vdd})
ecm    ecm   0 vdd 0 0.5
velp   elp_src ecm pwl(0 0 1m 150m)
veln   eln_src ecm pwl(0 0 1m -150m)

xdut   vdd 0 elp eln out 0 0 rst_n ecm atb comtap
rep    elp_src elp 51k
cep    elp_src elp 47n
ren    eln_src eln 51k
cen    eln_src eln 47n
cload  out 0 5p
cbus   atb 0 50p
rbus   atb 0 1meg

.include benches/wells.inc

.control
save v(out) v(xdut.vmid)
tran 1u 2.3m
let outside = abs(v(out) - v(xdut.vmid)) gt 0.15
let restore_ms = vecmax(outside * (time - 1.2m)) * 1e3 + 0
echo "restore_ms = $&restore_ms"
let final = abs(v(out) - v(xdut.vmid))
let settled_mv = final[length(time) - 1] * 1e3
echo "settled_mv = $&settled_mv"
.endc

.end
