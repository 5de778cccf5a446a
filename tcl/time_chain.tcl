source [file join [file dirname [info script]] design.tcl]
open_design time_chain.tcl {INPUT OUTPUT INPUT_TRANSITION LOAD PATH_OUT}

proc port_of {name direction} {
    set ports [get_ports -quiet $name]
    if {[llength $ports] != 1 || [get_property $ports direction] ne $direction} {
        error "time_chain.tcl: $::env(TOP) has no $direction port $name"
    }
    return $ports
}

set input [port_of $::env(INPUT) input]
set output [port_of $::env(OUTPUT) output]
set_input_transition $::env(INPUT_TRANSITION) [all_inputs]
set_load $::env(LOAD) $output

# side inputs tied at ports rather than by constants in the netlist, as "PORT LEVEL ..."
if {[info exists ::env(TIED)]} {
    foreach {name level} $::env(TIED) {
        if {$level ni {0 1}} {
            error "time_chain.tcl: TIED gives $name the level \"$level\", not 0 or 1"
        }
        set_case_analysis $level [port_of $name input]
    }
}

# OpenSTA 3.1.0 merges into an output's slew the slew of every timing group from a switching
# input, also of those that the tied inputs disable, so a tied stage would pass on the slew of
# another side state. Disabling those edges keeps them out of the delay calculation as well.
set disabled {}
foreach edge [concat {*}[get_timing_edges -of_objects [get_cells -hierarchical *]]] {
    if {[$edge is_disabled_constant]} {
        lappend disabled $edge
    }
}
if {[llength $disabled] > 0} {
    set_disable_timing $disabled
}

# the reader's warnings land in the log, and any of them stops the script
if {[info exists ::env(READ_SDF)]} {
    sta::redirect_string_begin
    set failed [catch {read_sdf $::env(READ_SDF)} message]
    set said [sta::redirect_string_end]
    puts -nonewline $said
    if {$failed} {
        error "time_chain.tcl: read_sdf $::env(READ_SDF): $message"
    }
    if {[string match -nocase *warning* $said]} {
        error "time_chain.tcl: read_sdf warned on $::env(READ_SDF)"
    }
}

proc number_of {value what} {
    if {![string is double -strict $value]} {
        error "time_chain.tcl: $what is \"$value\", not a number"
    }
    return $value
}

# the startpoint, each stage's output and the endpoint
proc chain_lines {path} {
    set points [get_property $path points]
    set lines {}
    foreach point $points {
        set pin [get_property $point pin]
        set name [get_full_name $pin]
        set stage_output [expr {![get_property $pin is_port] && [get_property $pin direction] eq "output"}]
        if {[llength $lines] > 0 && !$stage_output && $point ne [lindex $points end]} {
            continue
        }
        switch -- [$point edge] {
            ^ { set edge rise }
            v { set edge fall }
            default { error "time_chain.tcl: $name has no rise or fall edge" }
        }
        set arrival [number_of [get_property $point arrival] "the arrival at $name"]
        set slew [number_of [get_property $pin slew_max_$edge] "the $edge slew at $name"]
        set kind [expr {[llength $lines] == 0 ? "startpoint" : "pin"}]
        lappend lines "$kind $name $edge $arrival $slew"
    }
    return $lines
}

# A second search frees the paths of the first, so each path is written down before the next.
set lines [list "input_transition $::env(INPUT_TRANSITION)" "load $::env(LOAD)"]
foreach edge {rise fall} {
    report_checks -unconstrained -${edge}_from $input -to $output -fields {slew cap} -digits 4
    set paths [find_timing_paths -unconstrained -${edge}_from $input -to $output]
    if {[llength $paths] != 1} {
        error "time_chain.tcl: no path from a $edge at $::env(INPUT) to $::env(OUTPUT)"
    }
    set path_lines [chain_lines [lindex $paths 0]]
    if {[llength $path_lines] < 3} {
        error "time_chain.tcl: the path from a $edge at $::env(INPUT) passes no stage"
    }
    lappend lines {*}$path_lines
}

# OpenSTA writes three digits of ns by default, which rounds each delay by up to 0.5 ps.
if {[info exists ::env(WRITE_SDF)]} {
    write_sdf -no_timestamp -digits 6 $::env(WRITE_SDF)
}

set channel [open $::env(PATH_OUT) w]
puts $channel [join $lines "\n"]
close $channel
