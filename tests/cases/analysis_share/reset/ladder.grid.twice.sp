* icorra ladder.grid.twice: one transient twice, each after a reset
vin in 0 pwl(0 0 1e-11 1)
r1 in a 100
c1 a 0 1e-13
r2 a b 100
c2 b 0 1e-13
.control
let point = 0
while point < 2
  echo icorra_point $&point
  reset
  tran 5e-15 5e-10 0 5e-15
  let point = point + 1
end
echo icorra_done
quit
.endc
.end
