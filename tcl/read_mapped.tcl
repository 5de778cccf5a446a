foreach name {LIB NETLIST TOP} {
    if {![info exists ::env($name)]} {
        error "read_mapped.tcl: $name is not set"
    }
}

read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design $::env(TOP)

# every input to every output against a virtual clock
create_clock -name virtual -period 10
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
check_setup -verbose

report_checks -path_delay max -fields {slew cap input_pins} -digits 4
set paths [find_timing_paths -path_delay max]
if {[llength $paths] == 0} {
    error "read_mapped.tcl: no timed path from an input to an output"
}
set path [lindex $paths 0]
set endpoint [get_full_name [get_property $path endpoint]]
set arrival [get_property [lindex [get_property $path points] end] arrival]
puts "worst arrival $arrival ns at $endpoint"
