resistor and inductor in series through a bare node
Vstep in 0 1.2
Rdrive in joint 50
Ldrive joint out 2n
Cout out 0 10f
.end
