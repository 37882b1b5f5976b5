* ============================================================================
* stab_amp.sp    loop gain of the amplifier in normal mode
* ============================================================================
* The loop is broken at the OTA output, a net inside comtap_amp, so the
* amplifier is wired here from the same cells as in comtap_amp.spice. Keep
* the two in step.

.include spice/comtap_inv.spice
.include spice/comtap_pass.spice
.include spice/comtap_tgate.spice
.include spice/comtap_pseudores.spice
.include spice/comtap_caparray.spice
.include spice/comtap_ota.spice

* supplies and references
vdd   vdd  0 {vdd}
vss   vss  0 0
vmid  vmid 0 {vdd/2}
iib   ib   0 0.5u
vs56n s56n 0 0
vs56p s56p 0 {vdd}

* electrodes at rest, 51 kOhm || 47 nF each
rep   vmid ptp 51k
cep   vmid ptp 47n
ren   vmid ptn 51k
cen   vmid ptn 47n

* amplifier, as in comtap_amp, with the probe between oota and out
xarr  ptp ptn inp inn out vmid vss comtap_caparray
xota  vdd vss inp inn oota ib  comtap_ota
xprp  inp vmid prp_well_a prp_middle prp_well_b vss comtap_pseudores
xprn  inn out  prn_well_a prn_middle prn_well_b vss comtap_pseudores
xs5   inp vmid s56n s56p vdd vss comtap_pass
xs6   inn out  s56n s56p vdd vss comtap_pass
cw_inp     inp vss 20f
cw_inn     inn vss 20f
cw_out     out vss 50f
cw_out_inn out inn 0.5f
cload out 0 5p

* well junctions, as the benches add them to the drawn core
xjcs  0 xota.cs     sky130_fd_pr__model__parasitic__diode_pd2nw area=2802 perim=260.5
xjpa  0 prp_well_a sky130_fd_pr__model__parasitic__diode_pd2nw area=7.35 perim=11.0
xjpb  0 prp_well_b sky130_fd_pr__model__parasitic__diode_pd2nw area=7.35 perim=11.0
xjna  0 prn_well_a sky130_fd_pr__model__parasitic__diode_pd2nw area=7.35 perim=11.0
xjnb  0 prn_well_b sky130_fd_pr__model__parasitic__diode_pd2nw area=7.35 perim=11.0

* Middlebrook double-injection probe
vprobe out  oota dc 0 ac 1
iprobe 0    oota dc 0 ac 0

* DC anchors, as in the core bench
lanchor_p  inp         vmid 1e30
lanchor_n  inn         out  1e30
lanchor_pa prp_well_a vmid 1e30
lanchor_pb prp_well_b vmid 1e30
lanchor_na prn_well_a out  1e30
lanchor_nb prn_well_b out  1e30

.control

* operating point
op
let iota_ua = -i(vdd) * 1e6
let out_mv  = (v(out) - v(vmid)) * 1000
echo "op_out_mv = $&out_mv"
set opgood = 0
if (iota_ua > 4) & (iota_ua < 9) & (abs(out_mv) < 50)
  set opgood = 1
end

* voltage injection
ac dec 40 1 100meg
let tv = -v(oota) / v(out)

* current injection
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 1 100meg
let ti = (1 + i(vprobe)) / (-i(vprobe))

* combined loop gain
let tloop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tdb   = vdb(tloop)
let tph   = 180 / pi * cph(tloop)
meas ac cross_hz when tdb=0 cross=last
meas ac cross_deg find tph at=cross_hz
meas ac loop100_db find tdb at=100
let pm_deg  = 180 + cross_deg
let ugf_khz = cross_hz / 1000

if $opgood = 1
  echo "loop_gain_100hz_db = $&loop100_db"
  echo "ugf_khz = $&ugf_khz"
  echo "pm_deg = $&pm_deg"
else
  echo "operating point check failed, figures withheld"
end

.endc
.end
