* icorra {title}
{models}
.temp {temp}
.option seed=1
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15
{netlist}
.param ramp=1e-11 cload=1e-15 t1=2e-11 level_from=0 level_to={vdd}
vsupply supply 0 {vdd}
{side_inputs}
vin {input} 0 pwl(0 'level_from' 't1' 'level_from' 't1+ramp' 'level_to')
xdut {ports} {cell}
vload {output} load 0
cload load 0 'cload'
.control
{vectors}
let point = 0
while point < {count}
  let value = loads[point]
  alterparam cload = $&value
  let value = starts[point]
  alterparam t1 = $&value
  let t1 = starts[point]
  let step = steps[point]
  echo icorra_point $&point
  let value = rises[point]
  alterparam ramp = $&value
  alterparam level_from = 0
  alterparam level_to = {vdd}
  reset
  let stop = t1 + rises[point] + settles[point]
  tran $&step $&stop 0 $&step
  let finish = stop * 0.99999
{measure_first}
  destroy all
  let value = falls[point]
  alterparam ramp = $&value
  alterparam level_from = {vdd}
  alterparam level_to = 0
  reset
  let stop = t1 + falls[point] + settles[point]
  tran $&step $&stop 0 $&step
  let finish = stop * 0.99999
{measure_second}
  destroy all
  let point = point + 1
end
echo icorra_done
quit
.endc
.end
