# ============================================================================
# unit_plate.tcl    plate capacitance Magic extracts inside one MIM unit
# ============================================================================
# Magic extracts metal3 to metal4 capacitance inside a unit's outline beside
# the MIM device itself. Every unit carries it alike, so the core bench
# subtracts it from the coupling between out and inn.

set root [file normalize [file join [file dirname [info script]] ..]]
file mkdir [file join $root build unit]
cd [file join $root build unit]

load unit -force
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xunit w 10 l 10
extract all
ext2spice cthresh 0 rthresh 0
ext2spice

set total 0.0
set handle [open unit.spice]
foreach line [split [read $handle] "\n"] {
    if {[regexp {^C\S+\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)f} $line -> one two value]
            && $one ne "VSUBS" && $two ne "VSUBS"} {
        set total [expr {$total + $value}]
    }
}
close $handle
puts "unit_plate_ff = $total"
quit -noprompt
