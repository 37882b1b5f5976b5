* ============================================================================
* core.sp    amplifier core: gain, corners, noise, supply current
* ============================================================================

.include spice/comtap_pass.spice
.include spice/comtap_pseudores.spice
.include spice/comtap_caparray.spice
.include spice/comtap_ota.spice
.include spice/comtap_amp.spice

* supplies and references
vdd   vdd  0 {vdd}
vss   vss  0 0
vmid  vmid 0 {vdd/2}
iib   ib   0 0.5u
vs56n s56n 0 0
vs56p s56p 0 {vdd}

* electrodes, 51 kOhm || 47 nF each, resistors kept out of the noise sum
vsp   elp  0 dc {vdd/2} ac 0.5
vsn   eln  0 dc {vdd/2} ac 0.5 180
rep   elp  ptp 51k noisy=0
cep   elp  ptp 47n
ren   eln  ptn 51k noisy=0
cen   eln  ptn 47n

xdut  vdd vss ptp ptn vmid out s56n s56p ib comtap_amp
cload out 0 5p

* well junctions of the pseudo-resistors, not extracted from layout
xjpa  0 xdut.prp_well_a sky130_fd_pr__model__parasitic__diode_pd2nw area=7.35 perim=11.0
xjpb  0 xdut.prp_well_b sky130_fd_pr__model__parasitic__diode_pd2nw area=7.35 perim=11.0
xjna  0 xdut.prn_well_a sky130_fd_pr__model__parasitic__diode_pd2nw area=7.35 perim=11.0
xjnb  0 xdut.prn_well_b sky130_fd_pr__model__parasitic__diode_pd2nw area=7.35 perim=11.0

* DC anchors
* Newton cannot settle the TOhm nodes at gmin 1e-18, because gmin stepping
* meets a turning point near 6e-17 S. Each such node is tied to the far end
* of its pseudo-resistor by 1e30 H, a short at DC and 1.6e-25 S at 1 uHz. The
* pseudo-resistors then sit at zero bias, as in their own bench, and fl_hz at
* 70 C reads about 12 % above the free-floating value.
lanchor_p  xdut.inp         vmid 1e30
lanchor_n  xdut.inn         out  1e30
lanchor_pa xdut.prp_well_a vmid 1e30
lanchor_pb xdut.prp_well_b vmid 1e30
lanchor_na xdut.prn_well_a out  1e30
lanchor_nb xdut.prn_well_b out  1e30

.control

* operating point
* A failed operating point falls back to a transient one that ends far
* from DC, so the figures are printed only if this one is sane.
op
let iota_ua  = -i(vdd) * 1e6
let out_mv   = (v(out) - v(vmid)) * 1000
let tail_mv  = (v(xdut.xota.cs) - v(vmid)) * 1000
set opgood = 0
if (iota_ua > 4) & (iota_ua < 9) & (abs(out_mv) < 50) & (tail_mv > 50) & (tail_mv < 800)
  set opgood = 1
end
echo "op_out_mv = $&out_mv"
echo "op_tail_mv = $&tail_mv"

* gain and both corners
ac dec 40 1u 1meg
let gain = vdb(out)
meas ac mid_db find gain at=100
let half = mid_db - 3
meas ac low_hz when gain=half cross=1
meas ac high_hz when gain=half cross=last
let gain_db = mid_db
let fl_hz = low_hz
let fh_khz = high_hz / 1000

* input-referred noise, 1 Hz to 1 kHz
alter vsp acmag = 1
alter vsn acmag = 0
noise v(out) vsp dec 40 1 1k 1
setplot noise2
let vn_uvrms = inoise_total * 1e6

* figures
if $opgood = 1
  echo "iota_ua = $&op1.iota_ua"
  echo "gain_db = $&ac1.gain_db"
  echo "fl_hz = $&ac1.fl_hz"
  echo "fh_khz = $&ac1.fh_khz"
  echo "vn_uvrms = $&vn_uvrms"
else
  echo "operating point check failed, figures withheld"
end

.endc
.end
