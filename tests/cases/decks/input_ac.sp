* input capacitance of {cell} pin {input} by small-signal analysis across the input swing
{models}
.temp {temp}
.option seed=1
.option noinit klu
{netlist}
.param level=0
vsupply supply 0 {vdd}
{side_inputs}
vin {input} 0 dc 'level' ac 1
xdut {ports} {cell}
cload {output} 0 {load}
.control
let point = 0
while point < {count}
  let value = point * {vdd} / ({count} - 1)
  alterparam level = $&value
  reset
  ac lin 1 1e6 1e6
  echo icorra_point $&point
  let capacitance = -imag(i(vin)) / (2 * 3.141592653589793 * 1e6)
  print capacitance
  destroy all
  let point = point + 1
end
echo icorra_done
quit
.endc
.end
