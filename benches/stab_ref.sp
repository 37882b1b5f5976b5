* ============================================================================
* stab_ref.sp    loop gain of the mid-supply buffer on its loads
* ============================================================================

.include spice/comtap_inv.spice
.include spice/comtap_pass.spice
.include spice/comtap_tgate.spice
.include spice/comtap_bias.spice
.include spice/comtap_refbuf.spice

vdd    vdd 0 {vdd}
vss    vss 0 0
vs9    s9  0 0
vbusen busen 0 0

* ----------------------------------------------------------------------------
* Bias and reference in normal mode
* ----------------------------------------------------------------------------
xbias  vdd vss busen ib_ota ib_ref ib_mid ib_bus comtap_bias
xd_ota ib_ota ib_ota vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

xd_mid ib_mid ib_mid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* buffer with its feedback wire brought out to the probe
vin    in vss {vdd/2}
xbuf   vdd vss ib_ref in fb vmid comtap_refbuf
vprobe fb vmid 0
cload  vmid vss 1p

* Current half of the double injection, at the gate side of the probe
iinj   vss fb dc 0 ac 0

.control
save vmid fb vprobe#branch

op
let ib_ref_ua = @m.xbias.xref.msky130_fd_pr__nfet_01v8[id] * 1e6
let vmid_v = v(vmid)
echo "ib_ref_ua = $&ib_ref_ua"
echo "vmid_v = $&vmid_v"

* ----------------------------------------------------------------------------
* Loop gain on 1 pF and 12 pF
* ----------------------------------------------------------------------------
* Middlebrook double injection: Tv from the voltage run, Ti from the current
* run, combined as T = (Tv Ti - 1) / (Tv + Ti + 2).
foreach load 1p 12p
  alter cload = $load

  alter iinj acmag = 0
  alter vprobe acmag = 1
  ac dec 40 10 100meg
  let tv = -v(vmid) / v(fb)
  set voltage_run = $curplot

  alter vprobe acmag = 0
  alter iinj acmag = 1
  ac dec 40 10 100meg
  let probe = i(vprobe)
  let ti = probe / (1 - probe)
  let tv = {$voltage_run}.tv

  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  meas ac ugf when loop_db = 0 cross = 1
  meas ac phase_at_ugf find loop_deg when loop_db = 0 cross = 1
  let pm_deg = 180 + phase_at_ugf
  let ugf_khz = ugf / 1e3
  echo "pm_deg = $&pm_deg"
  echo "ugf_khz = $&ugf_khz"
end
.endc

.end
