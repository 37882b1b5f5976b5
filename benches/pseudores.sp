* ============================================================================
* pseudores.sp    pseudo-resistor resistance at zero bias
* ============================================================================

.include spice/comtap_pseudores.spice

vdd   vdd  0 {vdd}
vss   vss  0 0
va    a    0 dc {vdd/2} ac 1
vb    b    0 dc {vdd/2}
xdut  a b well_a middle well_b vss comtap_pseudores

* well junctions, drawn minimum well around one pair and its tap
* At 70 C each leaks about as much as the drains, which shifts a floating a
* by some 75 mV, so they must be modelled.
xjwa  vss well_a sky130_fd_pr__model__parasitic__diode_pd2nw area=7.35 perim=11.0
xjwb  vss well_b sky130_fd_pr__model__parasitic__diode_pd2nw area=7.35 perim=11.0

* DC anchors, below 50 C only
* At 0 C gmin stepping fails on the inner nodes, so both wells are tied to b
* by 1e30 H, a short at DC and 1.6e-25 S at 1 uHz. At 70 C the wells converge
* on their own and float a few mV low on their own leakage, which lowers the
* resistance by about 12 %, so the behavioural conductance opens the anchors
* there and the row reads the free value.
lanchor_a well_a anchor_a 1e30
banchor_a anchor_a    b        i = v(anchor_a, b) * (temper < 50 ? 1 : 1e-30)
lanchor_b well_b anchor_b 1e30
banchor_b anchor_b    b        i = v(anchor_b, b) * (temper < 50 ? 1 : 1e-30)

.control
save i(vb) v(b) middle

* operating point
* A failed operating point falls back to a transient one that leaves the
* middle node far from b, so the figure is printed only if it sits close.
op
let middle_mv = (v(middle) - v(b)) * 1000
echo "op_middle_mv = $&middle_mv"
set opgood = 0
if abs(middle_mv) < 20
  set opgood = 1
end

* zero-bias slope from the current that reaches b
* A 1 uHz .ac replaces a +-10 mV operating-point difference, because at 0 C
* that current difference lies below abstol. Taking the current at b leaves
* out the well junctions to the substrate.
ac lin 1 1u 1u
let resistance = 1 / real(i(vb)) / 1e12
if $opgood = 1
  echo "r_tohm = $&resistance"
else
  echo "operating point check failed, figure withheld"
end

.endc
.end
