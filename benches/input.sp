* ============================================================================
* input.sp    input impedance and electrode common-mode range
* ============================================================================
* The impedance is taken at the pins, from the pin voltages and the current
* through each electrode, so the electrode's own 51 kOhm || 47 nF drops out.
* zin_diff is the impedance between elp and eln under a differential drive,
* and zin_cm the lower of the two pins' impedances to ground under a common
* drive.
*
* The common-mode range is the span of electrode DC level over which the gain
* at 10 Hz stays within 0.1 dB of its value with the electrodes about vdd/2.
* The electrodes keep the 300 mV half-cell offset between them. elp carries S2
* and S3 beside S1, so it leaks more than eln, and the offset is turned to
* put elp outermost at each end. cm_low_v and cm_high_v are the DC levels of
* that outer electrode. Each end is found by bisection between vdd/2 and an
* outer level 0.6 V beyond the rail, where the gain must already have failed.
* The search assumes that the gain changes monotonically outward.

.include benches/frontend.inc

vdd   vdd   0 {vdd}
vrst  rst_n 0 {vdd}
vtm1  tm1   0 0
vtm0  tm0   0 0
vtst  tstim 0 {vdd/2}

vcm   ecm     0   dc {vdd/2} ac 0
velp  elp_src ecm dc 0.15    ac 0.5
veln  eln_src ecm dc -0.15   ac 0.5 180

* A shunt of 1e15 Ohm on every node gives the logic nodes a path to ground
* while ngspice steps gmin and the sources. Without it the operating point
* with elp 0.6 V above vdd failed at tt. The highest impedance read here,
* about 2.4e10 Ohm, lies five decades below the shunt.
.option rshunt=1e15

.control
op
let idd_ua = -i(vdd) * 1e6
echo "idd_ua = $&idd_ua"
let centre = @vdd[dc] / 2
set centre = "$&centre"

* differential impedance, 10 Hz and 50 Hz
ac lin 5 10 50
let current_p = -i(velp)
let current_n = -i(veln)
let zdiff = mag((v(elp) - v(eln)) / ((current_p - current_n) / 2)) / 1e6
let zin_diff_mohm_10hz = zdiff[0]
let zin_diff_mohm_50hz = zdiff[4]
echo "zin_diff_mohm_10hz = $&zin_diff_mohm_10hz"
echo "zin_diff_mohm_50hz = $&zin_diff_mohm_50hz"

* common-mode impedance, lower pin
alter @velp[acmag] = 0
alter @veln[acmag] = 0
alter @vcm[acmag] = 1
ac lin 5 10 50
let zp = mag(v(elp) / -i(velp)) / 1e6
let zn = mag(v(eln) / -i(veln)) / 1e6
let zcm = (zp + zn - abs(zp - zn)) / 2
let zin_cm_mohm_10hz = zcm[0]
let zin_cm_mohm_50hz = zcm[4]
echo "zin_cm_mohm_10hz = $&zin_cm_mohm_10hz"
echo "zin_cm_mohm_50hz = $&zin_cm_mohm_50hz"
alter @velp[acmag] = 0.5
alter @veln[acmag] = 0.5
alter @vcm[acmag] = 0

* ============================================================================
* Common-mode range, upper end
* ============================================================================

alter vcm dc = $centre
ac lin 1 10 10
let gain = db(v(out) / (v(elp_src) - v(eln_src)))
set gain_ref = "$&gain"

let outer = 2 * $centre + 0.45
set outer = "$&outer"
alter vcm dc = $outer
ac lin 1 10 10
let drop = abs(db(v(out) / (v(elp_src) - v(eln_src))) - $gain_ref)
if drop < 0.1
  echo "Error: the gain holds with elp 0.6 V above vdd, so no upper end was found"
else
  set good = $centre
  set bad = $outer
  repeat 9
    let level = ($good + $bad) / 2
    set level = "$&level"
    alter vcm dc = $level
    ac lin 1 10 10
    let drop = abs(db(v(out) / (v(elp_src) - v(eln_src))) - $gain_ref)
    echo "search: vcm $level V, gain change $&drop dB"
    if drop < 0.1
      set good = $level
    else
      set bad = $level
    end
    destroy
  end
  let cm_high_v = $good + 0.15
  echo "cm_high_v = $&cm_high_v"
end

* ============================================================================
* Common-mode range, lower end
* ============================================================================

alter velp dc = -0.15
alter veln dc = 0.15
alter vcm dc = $centre
ac lin 1 10 10
let gain = db(v(out) / (v(elp_src) - v(eln_src)))
set gain_ref = "$&gain"

set outer = -0.45
alter vcm dc = $outer
ac lin 1 10 10
let drop = abs(db(v(out) / (v(elp_src) - v(eln_src))) - $gain_ref)
if drop < 0.1
  echo "Error: the gain holds with elp 0.6 V below ground, so no lower end was found"
else
  set good = $centre
  set bad = $outer
  repeat 9
    let level = ($good + $bad) / 2
    set level = "$&level"
    alter vcm dc = $level
    ac lin 1 10 10
    let drop = abs(db(v(out) / (v(elp_src) - v(eln_src))) - $gain_ref)
    echo "search: vcm $level V, gain change $&drop dB"
    if drop < 0.1
      set good = $level
    else
      set bad = $level
    end
    destroy
  end
  let cm_low_v = $good - 0.15
  echo "cm_low_v = $&cm_low_v"
end
.endc

.end
