* supply energy of one output edge of {cell} at a fixed load, with tight tolerances
{models}
.temp {temp}
.option seed=1
.option noinit klu method=gear reltol=1e-5 chgtol=1e-18 abstol=1e-15
{netlist}
vsupply supply 0 {vdd}
{side_inputs}
vin {input} 0 pwl(0 {start} 1e-10 {start} '1e-10+{ramp}' {end})
xdut {ports} {cell}
cload {output} 0 {load}
.control
tran 1e-13 {stop} 0 1e-11
echo icorra_point 0
meas tran charge integ i(vsupply) from=0 to={finish}
meas tran final find v({output}) at={finish}
echo icorra_done
quit
.endc
.end
