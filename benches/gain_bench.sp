* ============================================================================
* gain_bench.sp    gain bench of mode 11, run as the tester runs it
* ============================================================================

.include benches/frontend.inc

vdd   vdd   0 {vdd}
vrst  rst_n 0 {vdd}
vtm0  tm0   0 {vdd}

* mode 01 until 100 us, then mode 11
* The DC part holds tm1 high for the operating points of mode 10.
vtm1  tm1   tm1_step 0
vtm1s tm1_step 0 pwl(0 0 100u 0 100.1u {vdd})

* tstim is the null level plus a 2 mV step at 1.105 ms
* Null runs stop at 1.1 ms, before the step.
vbase tbase 0 {vdd/2}
vstep tstim tbase pwl(0 0 1.105m 0 1.106m 2m)

* First transient step
* In some mismatch samples at ss_cold the first step after the operating
* point fails to converge on the pseudo-resistor well diodes. 1e15 Ohm from
* every node to ground cures it, and gives inp and inn a time constant of
* 2e4 s, against the 2 ms of each reading.
.option rshunt=1e15

vcm   ecm     0   {vdd/2}
velp  elp_src ecm 0
veln  eln_src ecm 0

.control
* S5 and S6 hold inp and inn in every operating point here.
alterparam input_anchors = 0
reset

* Vectors made before the first analysis live in the constant plot, so they
* keep their values across every analysis below.
let supply = @vdd[dc]
let reading_vdd = supply
let reading_v10 = 0
let reading_v01 = 0
let v10_first = 0
let reading_null_tstim = 0
let reading_null_v0 = 0
let reading_v1 = 0
let reading_v2 = 0
let level = 0
let nulled = 0
print reading_vdd

* offset readings, modes 10, 01, 10
alter vtm0 dc = 0
alter vtm1 dc = supply
op
let idd_ua = -i(vdd) * 1e6
echo "idd_ua = $&idd_ua"
let reading_v10 = v(atb)
let v10_first = reading_v10
print reading_v10
alter vtm0 dc = supply
alter vtm1 dc = 0
op
let reading_v01 = v(atb)
print reading_v01
alter vtm0 dc = 0
alter vtm1 dc = supply
op
let reading_v10 = v(atb)
print reading_v10

* null search in mode 11, tstim starts at V10
alter vtm0 dc = supply
alter vtm1 dc = 0
let level = (v10_first + reading_v10) / 2
repeat 4
  if nulled = 0
    alter vbase dc = level
    tran 1u 1.1m
    let reading_null_tstim = level
    let reading_null_v0 = v(atb)[length(time) - 1]
    print reading_null_tstim
    print reading_null_v0
    if abs(reading_null_v0 - reading_v01) < 2m
      let nulled = 1
    else
      let level = level - (reading_null_v0 - reading_v01) / 100
    end
  end
end

* readings 1 ms after T0 - 1 mV and 1 ms after T0 + 1 mV
alter vbase dc = level - 1m
* A 1e30 H anchor gives an ill-conditioned branch equation once the
* transient starts, so the anchors drop to 1e12 H, still open on this run's
* time scale.
foreach anchor lanchor_pa lanchor_pm lanchor_pb lanchor_na lanchor_nm lanchor_nb lanchor_p lanchor_n
  alter @$anchor[inductance] = 1e12
end
tran 1u 2.105m
meas tran bus_low find v(atb) at=1.1m
meas tran bus_high find v(atb) at=2.105m
let reading_v1 = bus_low
let reading_v2 = bus_high
print reading_v1
print reading_v2
.endc

.end
