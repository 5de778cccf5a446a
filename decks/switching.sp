* icorra {title}
{models}
.temp {temp}
.option seed=1
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15
{netlist}
vsupply supply 0 {vdd}
{side_inputs}
vin {input} 0 pwl(0 0 2e-11 0 3e-11 {vdd})
xdut {ports} {cell}
vload {output} load 0
cload load 0 1e-15
.control
set width=10000
{vectors}
let point = 0
while point < {count}
  echo icorra_point $&point
  alter cload = loads[point]
  let held_load = @cload[capacitance]
  let t1 = starts[point]
  let step = steps[point]
  let first = point * {wave_size}
  let last = first + {wave_last}

  alter @vin[pwl] = waves_first[first,last]
  let held_wave_first = @vin[pwl]
  print line held_load held_wave_first
  let stop = t1 + rises[point] + settles[point]
  tran $&step $&stop 0 $&step
  let finish = stop * 0.99999
{measure_first}
  destroy all

  alter @vin[pwl] = waves_second[first,last]
  let held_wave_second = @vin[pwl]
  print line held_wave_second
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
