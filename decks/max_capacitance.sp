* icorra {title}
{models}
.temp {temp}
.option seed=1
.option noinit klu method=gear reltol=1e-5 chgtol=1e-18 abstol=1e-15
{netlist}
vsupply supply 0 {vdd}
{inputs}
vin {input} 0 pwl({wave})
xdut {ports} {cell}
cload {output} 0 {load}
.control
set width=1000
{vectors}
let point = 0
while point < {count}
  echo icorra_point $&point
{alters}
  tran {step} {finish} 0 {step}
  meas tran first trig v({output}) val={from_first} {edge_first}=1 td={start} targ v({output}) val={to_first} {edge_first}=1 td={start}
  meas tran second trig v({output}) val={from_second} {edge_second}=1 td={middle} targ v({output}) val={to_second} {edge_second}=1 td={middle}
  meas tran final_first find v({output}) at={middle}
  meas tran final_second find v({output}) at={stop}
  destroy all
  let point = point + 1
end
echo icorra_done
quit
.endc
.end
