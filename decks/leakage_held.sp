* icorra {title}
{models}
.temp {temp}
.option seed=1
.option noinit klu method=gear reltol=1e-4 abstol=1e-16 gmin=1e-15
{netlist}
vsupply supply 0 {vdd}
{inputs}
xdut {ports} {cell}
.control
set width=1000
{vectors}
let point = 0
while point < {count}
  echo icorra_point $&point
{alters}
  tran 1e-9 {stop} 0 1e-9
  meas tran current avg i(vsupply) from={from} to={stop}
  destroy all
  let point = point + 1
end
echo icorra_done
quit
.endc
.end
