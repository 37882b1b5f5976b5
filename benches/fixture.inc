* ============================================================================
* fixture.inc    electrodes, loads and DC anchors of comtap instance xdut
* ============================================================================

* electrodes, 51 kOhm || 47 nF each
* The electrode resistors are kept out of .noise, so the figure is the
* amplifier's own input noise.
rep elp_src elp 51k noisy=0
cep elp_src elp 47n
ren eln_src eln 51k noisy=0
cen eln_src eln 47n

* ADC and tester loads
cload out 0 5p
cbus  atb 0 50p
rbus  atb 0 1meg

.include benches/wells.inc

* DC anchors of the pseudo-resistor wells
* At gmin 1e-18 Newton can fail to solve the wells and middle nodes of the
* pseudo-resistors, whose only paths are junctions at zero bias, and ngspice
* then falls back to a transient operating point far from DC with no error.
* Each such node is tied to the outer end of its pseudo-resistor by 1e30 H,
* a short at DC and open at every frequency of interest. The ties set the
* DC level of these nodes, so at 70 C they set the lower corner, which the
* chip without ties has lower (datasheet, section 4).
lanchor_pa  xdut.xamp.prp_well_a  xdut.xamp.inp  1e30
lanchor_pm  xdut.xamp.prp_middle  xdut.xamp.inp  1e30
lanchor_pb  xdut.xamp.prp_well_b  xdut.xamp.inp  1e30
lanchor_na  xdut.xamp.prn_well_a  xdut.xamp.inn  1e30
lanchor_nm  xdut.xamp.prn_middle  xdut.xamp.inn  1e30
lanchor_nb  xdut.xamp.prn_well_b  xdut.xamp.inn  1e30

* DC anchors of inp and inn, below 50 C only
* Below 50 C the pseudo-resistors reach 1e14 to 1e16 Ohm and the wells leak
* too little to move inp and inn, so they are tied at DC to their far ends,
* as the wells are. At 70 C the nodes converge on their own and are left free,
* so well and switch leakage set their level. The behavioural conductance
* opens the anchor there. A bench that starts with S5 and S6 closed sets
* input_anchors to 0, because the anchors upset the first transient step.
.param input_anchors = 1
lanchor_p   xdut.xamp.inp  anchor_p   1e30
banchor_p   anchor_p       xdut.vmid  i = v(anchor_p, xdut.vmid) * ((input_anchors > 0) && (temper < 50) ? 1 : 1e-30)
lanchor_n   xdut.xamp.inn  anchor_n   1e30
banchor_n   anchor_n       out        i = v(anchor_n, out) * ((input_anchors > 0) && (temper < 50) ? 1 : 1e-30)
