# ============================================================================
# comtap_pass.tcl    complementary pass gate with separate gates
# ============================================================================

source [file join [file dirname [info script]] devices.tcl]

fresh comtap_pass

# devices
# The NMOS gate is contacted below and the PMOS gate above, so the two
# diffusion columns run straight between them. Each ring is strapped on one
# side only, away from those columns.
set top 4.35
device nfet_01v8_lvt xpass_n 0 0    w 0.42 l 0.15 nf 1 topc 0 botc 1 viagl 100
device pfet_01v8_lvt xpass_p 0 $top w 4.0  l 0.35 nf 1 topc 1 botc 0 viagr 100

# diffusion columns
rect metal1 -0.335 0 -0.195 [expr {$top - 2}]
rect metal1  0.195 0  0.335 [expr {$top - 2}]

# gates
rect metal1 -0.145 -1.3                  0.145 -0.215
rect metal1 -0.155 [expr {$top + 2.025}] 0.155 [expr {$top + 3.25}]

pin a   metal1 1 -0.335 1                     -0.195 1.5
pin b   metal1 2  0.195 1                      0.335 1.5
pin gn  metal1 3 -0.145 -1.3                   0.145 -1
pin gp  metal1 4 -0.155 [expr {$top + 2.95}]   0.155 [expr {$top + 3.25}]
pin vdd metal1 5  0.775 [expr {$top - 0.5}]    1.005 [expr {$top + 0.5}]
pin vss metal1 6 -0.905 -0.5                  -0.675 0.5

writeall force
