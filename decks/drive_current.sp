* icorra {title}
.lib {models} {process}
.temp {temp}
.include {netlist}
vpwr vpwr 0 {vdd}
va a 0 0
vy y 0 {half}
xdut a 0 0 vpwr vpwr y {cell}
.control
op
echo icorra_pull_up $&i(vy)
alter va {vdd}
op
echo icorra_pull_down $&i(vy)
quit
.endc
.end
