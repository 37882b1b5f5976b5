* ============================================================================
* offset.sp    test-mode offset reading against the open-loop offset
* ============================================================================

.include benches/frontend.inc

vdd   vdd   0 {vdd}
vrst  rst_n 0 {vdd}
vtm1  tm1   0 {vdd}
vtm0  tm0   0 0
vtst  tstim 0 {vdd/2}

vcm   ecm     0   {vdd/2}
velp  elp_src ecm 0
veln  eln_src ecm 0

* bench-side feedback of the same OTA
* Both resistors stay at 1e18 Ohm during the bus readings, so the bench
* wires are open there.
rforce_p xdut.xamp.inp xdut.vmid 1e18
rforce_n xdut.xamp.inn out       1e18

* A shunt of 1e15 Ohm on every node gives the logic nodes a path to ground
* while ngspice steps gmin and the sources. In sample 1 at tt they move both
* bus readings by 0.2 mV alike, their difference by 2 nV and the open-loop
* offset by 19 nV.
.option rshunt=1e15

.control
* Newton needs more than its default 100 iterations for some mismatch
* samples.
option itl1=1000

* Every operating point is taken three times, at a gmin of 1e-12 S, 1e-15 S
* and the configuration's 1e-18 S, each from the one before. From the
* previous mode's solution alone, gmin and source stepping failed for 13 of
* the 90 samples after the core's cascode bias and layout changed, ending on
* a singular matrix at the enable inverter of S1. The steps alone still
* left 6 of the 90 samples failing, and with the shunts every sample tried
* converged.

* Vectors made before the first analysis live in the constant plot, so they
* keep their values across every op below.
let supply = @vdd[dc]
let reading_vdd = supply
let reading_v10 = 0
let reading_v01 = 0
print reading_vdd

* bus readings, modes 10, 01, 10
option gmin=1e-12
op
option gmin=1e-15
op
option gmin=1e-18
op
let idd_ua = -i(vdd) * 1e6
echo "idd_ua = $&idd_ua"
let reading_v10 = v(atb)
print reading_v10

alter vtm1 dc = 0
alter vtm0 dc = supply
option gmin=1e-12
op
option gmin=1e-15
op
option gmin=1e-18
op
let reading_v01 = v(atb)
print reading_v01

alter vtm1 dc = supply
alter vtm0 dc = 0
option gmin=1e-12
op
option gmin=1e-15
op
option gmin=1e-18
op
let reading_v10 = v(atb)
print reading_v10

* open-loop offset in normal mode, switches S5 and S6 open
* The bench wire closes the OTA at unity gain, so out sits at vmid - Vos
* A / (1 + A), and v(inp) - v(inn) is the input that puts out at vmid to
* within Vos / A, below 0.1 uV for every sample. The part settles in normal
* mode before the wires close, because one step from mode 10 to the closed
* loop did not converge for every sample, and mode 11 failed for some
* samples on the standard-cell decoder.
alter vtm1 dc = 0
option gmin=1e-12
op
option gmin=1e-15
op
option gmin=1e-18
op
alter rforce_p = 1
alter rforce_n = 1
option gmin=1e-12
op
option gmin=1e-15
op
option gmin=1e-18
op
let vos_ol_uv = (v(xdut.xamp.inp) - v(xdut.xamp.inn)) * 1e6
let out_from_vmid_uv = (v(out) - v(xdut.vmid)) * 1e6
echo "vos_ol_uv = $&vos_ol_uv"
echo "out_from_vmid_uv = $&out_from_vmid_uv"
.endc

.end
