* icorra {title}
{models}
.temp {temp}
.option seed=1
.option noinit klu gmin=1e-15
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
  op
  let leakage = -{vdd} * i(vsupply)
  print leakage
{outputs}
  destroy all
  let point = point + 1
end
echo icorra_done
quit
.endc
.end
