* ============================================================================
* stab_offset.sp    OTA loop closed by the offset bench, open-loop OTA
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
ven   en   0 {vdd}
venb  enb  0 0

* outer plates on vmid through S2 and S4, as in the offset bench
xs2   ptp  vmid en vdd vss comtap_tgate
xs4   ptn  vmid en vdd vss comtap_tgate

* amplifier, as in comtap_amp, with S5 and S6 closed and the probe at oota
xarr  ptp ptn inp inn out vmid vss comtap_caparray
xota  vdd vss inp inn oota ib  comtap_ota
xprp  inp vmid prp_well_a prp_middle prp_well_b vss comtap_pseudores
xprn  inn out  prn_well_a prn_middle prn_well_b vss comtap_pseudores
xs5   inp vmid en enb vdd vss comtap_pass
xs6   inn out  en enb vdd vss comtap_pass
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

* DC anchors on the pseudo-resistor wells, as in the core bench
lanchor_pa prp_well_a vmid 1e30
lanchor_pb prp_well_b vmid 1e30
lanchor_na prn_well_a out  1e30
lanchor_nb prn_well_b out  1e30

* open-loop OTA on 5 pF
* A 1e15 H servo holds its DC point and is 6e15 Ohm at 1 Hz, so it does not
* load the output.
iibo  ibo  0 0.5u
vino  ino  0 dc {vdd/2} ac 1
xolo  vdd vss ino inno outo ibo comtap_ota
lolo  outo inno 1e15
colo  inno 0    1e3
clo   outo 0    5p

.control

* operating point
op
let iota_ua = -i(vdd) * 1e6
let out_mv  = (v(out) - v(vmid)) * 1000
let olo_mv  = (v(outo) - v(vmid)) * 1000
echo "op_out_mv = $&out_mv"
echo "op_open_loop_out_mv = $&olo_mv"
set opgood = 0
if (iota_ua > 8) & (iota_ua < 18) & (abs(out_mv) < 50) & (abs(olo_mv) < 50)
  set opgood = 1
end

* voltage injection
ac dec 40 1 100meg
let tv = -v(oota) / v(out)
let ol = vdb(outo)
meas ac open_db find ol at=1
meas ac unity_hz when ol=0
let dc_gain_db = open_db
let gbw_mhz = unity_hz / 1e6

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
let pm_deg  = 180 + cross_deg
let ugf_khz = cross_hz / 1000

if $opgood = 1
  echo "dc_gain_db = $&ac1.dc_gain_db"
  echo "gbw_mhz = $&ac1.gbw_mhz"
  echo "ugf_khz = $&ugf_khz"
  echo "pm_deg = $&pm_deg"
else
  echo "operating point check failed, figures withheld"
end

.endc
.end
