* icorra {title}
{models}
.temp {temp}
.option seed=1
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15
{netlist}
.param rise=1e-11 fall=1e-11 settle=1e-10 cload=1e-15
.param t1=2.4e-10 t2='t1+rise+settle'
vsupply supply 0 {vdd}
{side_inputs}
vin {input} 0 pwl(0 0 2e-11 0 '2e-11+rise' {vdd} '2e-11+rise+settle' {vdd} '2e-11+rise+settle+fall' 0 't1' 0 't1+rise' {vdd} 't2' {vdd} 't2+fall' 0)
xdut {ports} {cell}
vload {output} load 0
cload load 0 'cload'
.control
{vectors}
let point = 0
while point < {count}
  let value = rises[point]
  alterparam rise = $&value
  let value = falls[point]
  alterparam fall = $&value
  let value = settles[point]
  alterparam settle = $&value
  let value = loads[point]
  alterparam cload = $&value
  let value = starts[point]
  alterparam t1 = $&value
  reset
  let step = steps[point]
  let stop = stops[point]
  tran $&step $&stop 0 $&step
  let t1 = starts[point]
  let t2 = t1 + rises[point] + settles[point]
  let finish = stop * 0.99999
  echo icorra_point $&point
{measure}
  destroy all
  let point = point + 1
end
echo icorra_done
quit
.endc
.end
