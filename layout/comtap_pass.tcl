# ============================================================================
# comtap_pass.tcl    complementary pass gate with separate gates
# ============================================================================

source [file join [file dirname [info script]] devices.tcl]

fresh comtap_pass

# devices
# The NMOS gate is contacted below and the PMOS gate above, so the two
# diffusion paths run between them. The PMOS drain and source carry no
# metal and only short contacts near its lower end, because full-length
# strips couple out to inn by some 0.4 fF across the gate of S6.
set top 4.35
device nfet_01v8_lvt xpass_n 0 0    w 0.42 l 0.15 nf 1 topc 0 botc 1 viagl 100
device pfet_01v8_lvt xpass_p 0 $top w 4.0  l 0.35 nf 1 topc 1 botc 0 viagr 100 \
    viasrc 0 viadrn 0 diffcov 20

# diffusion paths, spread apart between the devices
foreach side {-1 1} {
    set inner [expr {$side * 0.195}]
    set outer [expr {$side * 0.335}]
    set wide  [expr {$side * 0.6}]
    set lane  [expr {$side * 0.46}]
    rect metal1 $inner 0 $outer 1.3
    rect metal1 $inner 1.16 $wide 1.3
    rect metal1 $lane 1.16 $wide 3.5
    rect metal1 [expr {$side * 0.295}] 3.36 $wide 3.5
    rect metal1 [expr {$side * 0.295}] 3.36 [expr {$side * 0.435}] [expr {$top - 0.34}]

    # PMOS contact
    rect metal1 [expr {$side * 0.205}] [expr {$top - 0.63}] [expr {$side * 0.435}] [expr {$top - 0.34}]
    rect mcon   [expr {$side * 0.235}] [expr {$top - 0.57}] [expr {$side * 0.405}] [expr {$top - 0.40}]
}

# gates
rect metal1 -0.145 -1.3                  0.145 -0.215
rect metal1 -0.155 [expr {$top + 2.025}] 0.155 [expr {$top + 3.25}]

pin a   metal1 1 -0.6   2                     -0.46  2.5
pin b   metal1 2  0.46  2                      0.6   2.5
pin gn  metal1 3 -0.145 -1.3                   0.145 -1
pin gp  metal1 4 -0.155 [expr {$top + 2.95}]   0.155 [expr {$top + 3.25}]
pin vdd metal1 5  0.775 [expr {$top - 0.5}]    1.005 [expr {$top + 0.5}]
pin vss metal1 6 -0.905 -0.5                  -0.675 0.5

writeall force
