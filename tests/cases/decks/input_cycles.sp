* supply energy of {cell} as {input} toggles three whole cycles from {start} with its side inputs held
{models}
.temp {temp}
.option seed=1
.option noinit klu method=gear reltol=1e-5 chgtol=1e-18 abstol=1e-15
{netlist}
vsupply supply 0 {vdd}
{side_inputs}
vin {input} 0 pwl(0 {start} 1n {start} '1n+{ramp}' {other} 11n {other} '11n+{ramp}' {start} 21n {start} '21n+{ramp}' {other} 31n {other} '31n+{ramp}' {start} 41n {start} '41n+{ramp}' {other} 51n {other} '51n+{ramp}' {start})
xdut {ports} {cell}
cload {output} 0 {load}
.control
tran 1e-12 61n 0 1e-11
echo icorra_point 0
meas tran first integ i(vsupply) from=5e-10 to=2.05e-8
meas tran third integ i(vsupply) from=4.05e-8 to=6.05e-8
echo icorra_done
quit
.endc
.end
