* ============================================================================
* headroom.sp    margin above saturation of every analog stack
* ============================================================================
* Normal mode, first with the inputs at rest, then with inp and inn 40 mV
* above vmid, the peak of the allowed 100 mVpp of mains common mode.

.include benches/frontend.inc

vdd   vdd   0 {vdd}
vrst  rst_n 0 {vdd}
vtm1  tm1   0 0
vtm0  tm0   0 0
vtst  tstim 0 {vdd/2}

vcm   ecm     0   {vdd/2}
velp  elp_src ecm 0
veln  eln_src ecm 0

* common-mode peak
* The resistor stays at 1e18 Ohm for the first operating point, and is then
* made far smaller than the 1 Ohm DC anchor of inp in frontend.inc.
rforce_p xdut.xamp.inp force_p 1e18
vforce_p force_p xdut.vmid 40m

.control

* inputs at rest
* The buffer's stacks are read here by name. The drawn core's devices are
* renumbered by extraction, so the device table printed after each operating
* point is matched to its schematic by post.py.
op
let idd_ua = -i(vdd) * 1e6
echo "idd_ua = $&idd_ua"
let worst_mv = 10000
let xmid_xbuf_xtaila = (abs(@m.xdut.xmid.xbuf.xtaila.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmid.xbuf.xtaila.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
echo "stack xdut.xmid.xbuf.xtaila $&xmid_xbuf_xtaila mV"
let worst_mv = min(worst_mv, xmid_xbuf_xtaila)
let xmid_xbuf_xinp = (abs(@m.xdut.xmid.xbuf.xinp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmid.xbuf.xinp.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
echo "stack xdut.xmid.xbuf.xinp $&xmid_xbuf_xinp mV"
let worst_mv = min(worst_mv, xmid_xbuf_xinp)
let xmid_xbuf_xinn = (abs(@m.xdut.xmid.xbuf.xinn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmid.xbuf.xinn.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
echo "stack xdut.xmid.xbuf.xinn $&xmid_xbuf_xinn mV"
let worst_mv = min(worst_mv, xmid_xbuf_xinn)
let xmid_xbuf_xmn1 = (abs(@m.xdut.xmid.xbuf.xmn1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmid.xbuf.xmn1.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
echo "stack xdut.xmid.xbuf.xmn1 $&xmid_xbuf_xmn1 mV"
let worst_mv = min(worst_mv, xmid_xbuf_xmn1)
let xmid_xbuf_xdrv = (abs(@m.xdut.xmid.xbuf.xdrv.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmid.xbuf.xdrv.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
echo "stack xdut.xmid.xbuf.xdrv $&xmid_xbuf_xdrv mV"
let worst_mv = min(worst_mv, xmid_xbuf_xdrv)
let xmid_xbuf_xsrca = (abs(@m.xdut.xmid.xbuf.xsrca.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmid.xbuf.xsrca.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
echo "stack xdut.xmid.xbuf.xsrca $&xmid_xbuf_xsrca mV"
let worst_mv = min(worst_mv, xmid_xbuf_xsrca)
let buffer_margin_mv = worst_mv
echo "buffer_margin_mv = $&buffer_margin_mv"
set width=400
echo "headroom state rest"
show m : vds vdsat

* inputs at the common-mode peak
alter rforce_p = 1m
op
let cm_shift_mv = (v(xdut.xamp.inn) - v(xdut.vmid)) * 1e3
echo "cm_shift_mv = $&cm_shift_mv"
let worst_mv = 10000
let xmid_xbuf_xtaila = (abs(@m.xdut.xmid.xbuf.xtaila.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmid.xbuf.xtaila.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
echo "stack xdut.xmid.xbuf.xtaila $&xmid_xbuf_xtaila mV"
let worst_mv = min(worst_mv, xmid_xbuf_xtaila)
let xmid_xbuf_xinp = (abs(@m.xdut.xmid.xbuf.xinp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmid.xbuf.xinp.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
echo "stack xdut.xmid.xbuf.xinp $&xmid_xbuf_xinp mV"
let worst_mv = min(worst_mv, xmid_xbuf_xinp)
let xmid_xbuf_xinn = (abs(@m.xdut.xmid.xbuf.xinn.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmid.xbuf.xinn.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
echo "stack xdut.xmid.xbuf.xinn $&xmid_xbuf_xinn mV"
let worst_mv = min(worst_mv, xmid_xbuf_xinn)
let xmid_xbuf_xmn1 = (abs(@m.xdut.xmid.xbuf.xmn1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmid.xbuf.xmn1.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
echo "stack xdut.xmid.xbuf.xmn1 $&xmid_xbuf_xmn1 mV"
let worst_mv = min(worst_mv, xmid_xbuf_xmn1)
let xmid_xbuf_xdrv = (abs(@m.xdut.xmid.xbuf.xdrv.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmid.xbuf.xdrv.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
echo "stack xdut.xmid.xbuf.xdrv $&xmid_xbuf_xdrv mV"
let worst_mv = min(worst_mv, xmid_xbuf_xdrv)
let xmid_xbuf_xsrca = (abs(@m.xdut.xmid.xbuf.xsrca.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmid.xbuf.xsrca.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
echo "stack xdut.xmid.xbuf.xsrca $&xmid_xbuf_xsrca mV"
let worst_mv = min(worst_mv, xmid_xbuf_xsrca)
let buffer_margin_mv = worst_mv
echo "buffer_margin_mv = $&buffer_margin_mv"
set width=400
echo "headroom state peak"
show m : vds vdsat
.endc

.end
