* supply energy of {cell} as {input} toggles three whole cycles with its side inputs held
{models}
.temp {temp}
.option seed=1
.option noinit klu method=gear reltol=1e-5 chgtol=1e-18 abstol=1e-15
{netlist}
vsupply supply 0 {vdd}
{side_inputs}
vin {input} 0 pwl(0 0 1n 0 '1n+{ramp}' {vdd} 11n {vdd} '11n+{ramp}' 0 21n 0 '21n+{ramp}' {vdd} 31n {vdd} '31n+{ramp}' 0 41n 0 '41n+{ramp}' {vdd} 51n {vdd} '51n+{ramp}' 0)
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
