foreach name {mag netlist} {
    if {![info exists $name]} {
        error "extract.tcl: $name is not set"
    }
}

load $mag
extract path [pwd]
extract all

# ext2spice lvs sets the ngspice format and the top cell as a subcircuit; cthresh 0 then keeps
# every coupling capacitance, and rthresh stays infinite, so no resistor is written
ext2spice lvs
ext2spice cthresh 0
ext2spice -o $netlist
quit -noprompt
