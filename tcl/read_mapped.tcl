source [file join [file dirname [info script]] design.tcl]
open_design read_mapped.tcl {PATH_OUT}

# every input to every output against a virtual clock
create_clock -name virtual -period 10
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]

# The written tables start at 0.01 ns and 0.0005 pF. Twice that slew and ten times that load
# keep the ports inside them, so OpenSTA does not extrapolate at the ports.
set input_transition 0.02
set load 0.005
set_input_transition $input_transition [all_inputs]
set_load $load [all_outputs]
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

# OpenSTA 3.1.0 gives a path point no edge or slew property. The edge comes from the point's
# own method, the slew from its pin, which holds the slew that report_checks prints.
proc edge_of {point} {
    switch -- [$point edge] {
        ^ { return rise }
        v { return fall }
    }
    error "read_mapped.tcl: [get_full_name [get_property $point pin]] has no rise or fall edge"
}

proc turned {edge} {
    expr {$edge eq "rise" ? "fall" : "rise"}
}

proc path_lines {path} {
    set lines {}
    foreach point [get_property $path points] {
        set pin [get_property $point pin]
        set edge [edge_of $point]
        set kind [expr {[llength $lines] == 0 ? "startpoint" : "pin"}]
        lappend lines "$kind [get_full_name $pin] $edge [get_property $point arrival] [get_property $pin slew_max_$edge]"
    }
    return $lines
}

# A second search frees the paths of the first, and OpenSTA crashes on a freed path, so the
# worst path is written down before the search for its opposite edge.
set lines [list "input_transition $input_transition" "load $load"]
lappend lines {*}[path_lines $path]

# the same pins from the opposite start edge, each edge turned
set points [get_property $path points]
set start [lindex $points 0]
set finish [lindex $points end]
set arguments [list -path_delay max -[turned [edge_of $start]]_from [get_property $start pin]]
foreach point [lrange $points 1 end-1] {
    lappend arguments -[turned [edge_of $point]]_through [get_property $point pin]
}
lappend arguments -[turned [edge_of $finish]]_to [get_property $finish pin]
set start_name [get_full_name [get_property $start pin]]
set opposite [find_timing_paths {*}$arguments]
if {[llength $opposite] == 0} {
    error "read_mapped.tcl: no path through the worst path's pins from the opposite edge of $start_name"
}
lappend lines {*}[path_lines [lindex $opposite 0]]

set channel [open $::env(PATH_OUT) w]
puts $channel [join $lines "\n"]
close $channel
