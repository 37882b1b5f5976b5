# ============================================================================
# comtap_pass.tcl    complementary pass gate with separate gates
# ============================================================================

source [file join [file dirname [info script]] devices.tcl]

fresh comtap_pass

# devices
# The NMOS gate is contacted below and the PMOS gate above, so the two
# diffusion columns run straight between them. Each ring is strapped on one
# side only, away from those columns.
set top 870
device nfet_01v8_lvt xpass_n 0 0    w 0.42 l 0.15 nf 1 topc 0 botc 1 viagl 100
device pfet_01v8_lvt xpass_p 0 $top w 4.0  l 0.35 nf 1 topc 1 botc 0 viagr 100

# diffusion columns
rect metal1 -67 0 -39 [expr {$top - 400}]
rect metal1 39  0 67  [expr {$top - 400}]

# gates
rect metal1 -29 -260 29 -43
rect metal1 -31 [expr {$top + 405}] 31 [expr {$top + 650}]

pin a    metal1 1 -67  200 -39  300
pin b    metal1 2 39   200 67   300
pin gn   metal1 3 -29  -260 29  -200
pin gp   metal1 4 -31  [expr {$top + 590}] 31  [expr {$top + 650}]
pin vdd  metal1 5 155  [expr {$top - 100}] 201 [expr {$top + 100}]
pin vss  metal1 6 -181 -100 -135 100

writeall force
