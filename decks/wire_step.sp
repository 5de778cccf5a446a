* icorra {title}
.temp {temp}
.option seed=1
.option reltol=1e-6
vstep {source} 0 pwl(0 0 1e-15 {vdd})
{network}
.control
tran {step} {stop} 0 {step}
echo icorra_point 0
meas tran delay trig v({source}) val={half} rise=1 targ v({far}) val={half} rise=1
echo icorra_done
quit
.endc
.end
