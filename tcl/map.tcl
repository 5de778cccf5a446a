foreach name {DESIGN TOP LIB NETLIST} {
    if {![info exists ::env($name)]} {
        error "map.tcl: $name is not set"
    }
}
set top $::env(TOP)
set lib $::env(LIB)

# the SCL cache kept a stale conversion of a library rewritten in place with the same size and time
yosys libcache -scl -disable

yosys read_verilog $::env(DESIGN)
yosys synth -top $top -flatten

yosys abc -liberty $lib
yosys opt_clean -purge

# nothing left outside the library
yosys select -assert-none {t:$*}
yosys read_liberty -lib $lib
yosys hierarchy -check -top $top
yosys stat -liberty $lib

yosys write_verilog -noattr $::env(NETLIST)
