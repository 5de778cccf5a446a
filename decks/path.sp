* icorra {title}
{models}
.temp {temp}
.option seed=1
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15
{subcircuits}
vsupply supply 0 {vdd}
{inputs}
{loads}
{instances}
.control
tran {step} {stop} 0 {step}
{measure}
echo icorra_done
quit
.endc
.end
