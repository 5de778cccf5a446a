if {![info exists kit_setup]} {
    error "compare.tcl: kit_setup is not set"
}
source $kit_setup

# parasitic capacitors are in the layout only
ignore class "-circuit1 c"
