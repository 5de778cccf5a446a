* icorra {title}
.temp {temp}
.option seed=1
.option reltol=1e-6
vstep {source} 0 pwl(0 0 1e-15 {vdd})
{network}
.control
tran {step} {stop} 0 {step}
echo icorra_point 0
{measures}
echo icorra_done
quit
.endc
.end
