* ============================================================================
* ac.sp    midband gain and both -3 dB corners, normal mode
* ============================================================================

.include benches/frontend.inc

vdd   vdd   0 {vdd}
vrst  rst_n 0 {vdd}
vtm1  tm1   0 0
vtm0  tm0   0 0
vtst  tstim 0 {vdd/2}

vcm   ecm     0   {vdd/2}
velp  elp_src ecm dc 0 ac 0.5
veln  eln_src ecm dc 0 ac 0.5 180

.control
op
let idd_ua = -i(vdd) * 1e6
echo "idd_ua = $&idd_ua"

ac dec 25 1u 1meg
let hdb = db(v(out) / (v(elp_src) - v(eln_src)))
meas ac midband find hdb at=100
let gain_db = midband
let corner_db = midband - 3
meas ac fh when hdb=corner_db fall=last
meas ac fl when hdb=corner_db rise=1
let fh_khz = fh / 1e3
let fl_hz = fl
echo "gain_db = $&gain_db"
echo "fh_khz = $&fh_khz"
echo "fl_hz = $&fl_hz"
wrdata ac_response.txt hdb 180 / pi * cph(v(out) / (v(elp_src) - v(eln_src)))
.endc

.end
