* ============================================================================
* wells.inc    well junctions of the drawn core, comtap instance xdut
* ============================================================================
* Magic extracts each well's capacitance to the substrate but no junction.
* The pseudo-resistor wells, whose leakage sets inp and inn at 70 C, get
* theirs here, sized from the drawn wells. The pair's well needs none,
* because its leakage is negligible on the tail node.
xjpa  0 xdut.xamp.prp_well_a sky130_fd_pr__model__parasitic__diode_pd2nw area=7.35 perim=11.0
xjpb  0 xdut.xamp.prp_well_b sky130_fd_pr__model__parasitic__diode_pd2nw area=7.35 perim=11.0
xjna  0 xdut.xamp.prn_well_a sky130_fd_pr__model__parasitic__diode_pd2nw area=7.35 perim=11.0
xjnb  0 xdut.xamp.prn_well_b sky130_fd_pr__model__parasitic__diode_pd2nw area=7.35 perim=11.0
