* icorra {title}
.lib {models} {process}
.temp {temp}
.option seed=1
.option noinit klu method=gear reltol=1e-4
.include {netlist}
vpwr vpwr 0 {vdd}
vin a 0 pwl({wave})
xdut a vpwr 0 0 vpwr vpwr y {cell}
cload y 0 {load}
.control
tran 0.1p 40n
let level = 0
compose shares values {levels}
let count = length(shares)
while level < count
  let share = shares[level]
  let falling = (1 - share) * {vdd}
  let rising = share * {vdd}
  meas tran fall_time when v(y)=$&falling fall=1 td=1n
  meas tran rise_time when v(y)=$&rising rise=1 td=20n
  echo icorra_level $&share $&fall_time $&rise_time
  let level = level + 1
end
quit
.endc
.end
