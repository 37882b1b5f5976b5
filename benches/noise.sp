* ============================================================================
* noise.sp    input-referred noise from 1 Hz to 1 kHz
* ============================================================================

.include benches/frontend.inc

vdd   vdd   0 {vdd}
vrst  rst_n 0 {vdd}
vtm1  tm1   0 0
vtm0  tm0   0 0
vtst  tstim 0 {vdd/2}

vcm   ecm     0   {vdd/2}
velp  elp_src ecm dc 0 ac 1
veln  eln_src ecm dc 0

.control
op
let idd_ua = -i(vdd) * 1e6
echo "idd_ua = $&idd_ua"

* One summary point per run gives each device's integrated share in noise2.
noise v(out) velp dec 20 1 1k 1
setplot noise2
let vn_uvrms = inoise_total * 1e6
echo "vn_uvrms = $&vn_uvrms"
print all > noise_shares.txt
wrdata noise_density.txt noise1.inoise_spectrum
.endc

.end
