* icorra ladder.grid.twice: an instance of no subcircuit
vin in 0 pwl(0 0 1e-11 1)
r1 in a 100
c1 a 0 1e-13
r2 a b 100
c2 b 0 1e-13
x1 b nosuchcell
.control
let point = 0
while point < 2
  echo icorra_point $&point
  reset
  tran 1e-14 3e-10 0 1e-14
  let point = point + 1
end
echo icorra_done
quit
.endc
.end
