# Reads a SPEF file onto a linked design and stops unless NET's driver pin DRIVER is annotated.
source [file join [file dirname [info script]] .. .. .. tcl design.tcl]
open_design annotated.tcl {SPEF NET DRIVER}

read_spef $::env(SPEF)

# report_parasitic_annotation lists each driver pin whose net the file did not annotate
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set unannotated [sta::redirect_string_end]
if {[lsearch -exact [split $unannotated " \n"] $::env(DRIVER)] >= 0} {
    error "annotated.tcl: $::env(SPEF) leaves $::env(DRIVER) of $::env(NET) unannotated"
}

sta::redirect_string_begin
report_net -digits 4 $::env(NET)
set report [sta::redirect_string_end]
if {![regexp {Wire capacitance: ([0-9.]+)} $report -> wire] || !($wire > 0)} {
    error "annotated.tcl: net $::env(NET) has no wire capacitance after read_spef"
}
puts "net $::env(NET) annotated, wire capacitance $wire pF"
