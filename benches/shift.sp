* ============================================================================
* shift.sp    settled shift of out under a 5 mVpp, 100 Hz input
* ============================================================================
* The shift is not read from a transient. It settles with the high-pass time
* constant (0.35 s at 70 C, 45 s at 27 C, half an hour at 0 C), and below
* 50 C the rectified currents lie far under abstol. The figure is built from
* the amplitude at 100 Hz across each junction of both pseudo-resistors
* instead (post.py shift). A junction driven by a sine of amplitude a passes
* on average the current of its DC bias raised by nVt ln I0(a / nVt), and
* once every junction is back at its rest current, out has moved by the
* signed sum of these offsets along the chain. nVt comes from a test junction
* of the same device at the corner. The sum holds while the inner nodes
* cannot follow 100 Hz, which holds below 50 C. At 70 C they partly follow,
* and a transient run out to its settled value reads a few millivolts more.

.include benches/frontend.inc

vdd   vdd   0 {vdd}
vrst  rst_n 0 {vdd}
vtm1  tm1   0 0
vtm0  tm0   0 0
vtst  tstim 0 {vdd/2}

vcm   ecm     0   {vdd/2}
velp  elp_src ecm dc 0 ac 0.5
veln  eln_src ecm dc 0 ac 0.5 180

* test junction, drain diode of a pseudo-resistor device with its channel
* 10000 fingers of the pseudo-resistor's own finger, with the junction area
* and perimeter scaled alike, raise the current above abstol at 0 C. Only
* the slope of the junction is read, so one mismatch draw serves.
vjunction  junction 0 0
xjunction  junction 0 0 0 sky130_fd_pr__pfet_01v8 w=4200 l=0.5 nf=10000 ad=1218 as=1218 pd=14200 ps=14200

.control
op
let idd_ua = -i(vdd) * 1e6
echo "idd_ua = $&idd_ua"

* junction amplitudes for 2.5 mV peak between the electrodes
ac lin 1 100 100
let scale = 2.5e-3 / mag(v(elp_src) - v(eln_src))
let gain = mag(v(out)) * scale / 2.5e-3
let n1_mv = mag(v(xdut.xamp.inn) - v(xdut.xamp.prn_well_a)) * scale * 1e3
let n2_mv = mag(v(xdut.xamp.prn_middle) - v(xdut.xamp.prn_well_a)) * scale * 1e3
let n3_mv = mag(v(xdut.xamp.prn_middle) - v(xdut.xamp.prn_well_b)) * scale * 1e3
let n4_mv = mag(v(out) - v(xdut.xamp.prn_well_b)) * scale * 1e3
let p1_mv = mag(v(xdut.xamp.inp) - v(xdut.xamp.prp_well_a)) * scale * 1e3
let p2_mv = mag(v(xdut.xamp.prp_middle) - v(xdut.xamp.prp_well_a)) * scale * 1e3
let p3_mv = mag(v(xdut.xamp.prp_middle) - v(xdut.xamp.prp_well_b)) * scale * 1e3
let p4_mv = mag(v(xdut.vmid) - v(xdut.xamp.prp_well_b)) * scale * 1e3
print gain n1_mv n2_mv n3_mv n4_mv p1_mv p2_mv p3_mv p4_mv

* test junction at two forward biases
dc vjunction 0.02 0.06 0.04
let junction_low_v = v(junction)[0]
let junction_high_v = v(junction)[1]
let junction_low_a = -i(vjunction)[0]
let junction_high_a = -i(vjunction)[1]
print junction_low_v junction_high_v junction_low_a junction_high_a
.endc

.end
