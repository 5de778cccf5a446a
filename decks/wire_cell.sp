* icorra {title}
{models}
.temp {temp}
.option seed=1
.option noinit klu method=gear reltol=1e-4 chgtol=1e-16 trtol=0.15
{netlist}
vsupply supply 0 {vdd}
vin {input} 0 pwl({wave})
xdriver {ports} {cell}
{wire}
.control
tran {step} {stop} 0 {step}
echo icorra_point 0
{measures}
echo icorra_done
quit
.endc
.end
