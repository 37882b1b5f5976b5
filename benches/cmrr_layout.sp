* ============================================================================
* cmrr_layout.sp    common-mode rejection at 50 Hz, drawn core
* ============================================================================
* The front end of frontend.inc, whose comtap_amp is the extracted core, so
* the figure holds the layout's own imbalance of inp and inn. The stimulus
* is that of cmrr.sp.

.include benches/frontend.inc

vdd   vdd   0 {vdd}
vrst  rst_n 0 {vdd}
vtm1  tm1   0 0
vtm0  tm0   0 0
vtst  tstim 0 {vdd/2}

vcm   ecm     0   dc {vdd/2} ac 0
velp  elp_src ecm dc 0 ac 0.5
veln  eln_src ecm dc 0 ac 0.5 180

.control
op
let idd_ua = -i(vdd) * 1e6
echo "idd_ua = $&idd_ua"

ac lin 1 50 50
let differential = mag(v(out))
set first = $curplot

alter @velp[acmag] = 0
alter @veln[acmag] = 0
alter @vcm[acmag] = 1
ac lin 1 50 50
let common = mag(v(out))

let cmrr_db = db({$first}.differential / common)
echo "cmrr_db = $&cmrr_db"
.endc

.end
