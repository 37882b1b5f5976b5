* ============================================================================
* wells.inc    well junctions of the drawn core, comtap instance xdut
* ============================================================================
* Magic extracts no junction from a well to the substrate, so the input
* pair's well and the pseudo-resistor wells get theirs here, sized from the
* drawn wells. Inner nets carry the names of the extracted core.
xjcs  0 xdut.xamp.xota_cs     sky130_fd_pr__model__parasitic__diode_pd2nw area=2802 perim=260.5
xjpa  0 xdut.xamp.xprp_well_a sky130_fd_pr__model__parasitic__diode_pd2nw area=7.35 perim=11.0
xjpb  0 xdut.xamp.xprp_well_b sky130_fd_pr__model__parasitic__diode_pd2nw area=7.35 perim=11.0
xjna  0 xdut.xamp.xprn_well_a sky130_fd_pr__model__parasitic__diode_pd2nw area=7.35 perim=11.0
xjnb  0 xdut.xamp.xprn_well_b sky130_fd_pr__model__parasitic__diode_pd2nw area=7.35 perim=11.0
