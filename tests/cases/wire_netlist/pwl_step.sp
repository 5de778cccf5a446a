the branch point driven as the reference deck drives it, by a PWL step
* the branch point carries its own load and a share of the wire
Vstep in 0 pwl(0 0 1e-15 1.8)
Rdrive in mid 120
Cmid mid 0 2f
Cmid_wire mid 0 0.5f
Rnear mid near 250
Cnear near 0 1.5f
Rfar mid far 400
Cfar 0 far 3f
.end
