* delay of {cell} as {input} falls at {edge}, its side inputs held
{models}
.temp {temp}
.option seed=1
.option noinit klu method=gear reltol=1e-5 chgtol=1e-18 abstol=1e-15
{netlist}
vsupply supply 0 {vdd}
{side_inputs}
vin {input} 0 pwl({wave})
xdut {ports} {cell}
cload {output} 0 {load}
.control
tran 1e-13 {stop} 0 1e-12
echo icorra_point 0
meas tran node find v({node}) at={edge}
meas tran delay trig v({input}) val='{vdd}/2' fall=1 td={edge} targ v({output}) val='{vdd}/2' rise=1 td={edge}
echo icorra_done
quit
.endc
.end
