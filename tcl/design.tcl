# The path files give times in ns and loads in pF, so a library in other units stops here.
proc open_design {script names} {
    foreach name [concat {LIB NETLIST TOP} $names] {
        if {![info exists ::env($name)]} {
            error "$script: $name is not set"
        }
    }

    read_liberty $::env(LIB)
    read_verilog $::env(NETLIST)
    link_design $::env(TOP)

    foreach {quantity scale word} {time 1e-9 ns capacitance 1e-12 pF} {
        if {abs([sta::unit_scale $quantity] / $scale - 1) > 1e-6} {
            error "$script: the library's $quantity unit is not 1$word"
        }
    }
}
