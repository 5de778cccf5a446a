* DC points of {cell} with {input} high and low, and supply energy as {input} toggles {cycles} whole cycles of {half} half-periods from low, its side inputs held
{models}
.temp {temp}
.option seed=1
.option noinit klu method=gear reltol=1e-6 chgtol=1e-18 abstol=1e-15
{netlist}
vsupply supply 0 {vdd}
{side_inputs}
vin {input} 0 dc {vdd} pulse(0 {vdd} 1n {ramp} {ramp} {high_width} {period})
xdut {ports} {cell}
cload {output} 0 {load}
.control
echo icorra_point 0

* op takes the DC value, and tran starts from the pulse's first level
op
let node_high = v({node})
let leakage_high = -{vdd} * i(vsupply)
print node_high leakage_high
alter vin dc = 0
op
let node_low = v({node})
let leakage_low = -{vdd} * i(vsupply)
print node_low leakage_low

tran 1e-11 {stop} 0 {maximum}

* meas integ leaves out the first sample after its start, here the end of a long step just ahead of an edge
let charge = integ(i(vsupply))
meas tran before_last find charge at={last_start}
meas tran after_last find charge at={last_end}
let last = after_last - before_last
print last
echo icorra_done
quit
.endc
.end
