twelve sections of 0.5 ohm, 1 nH and 10 fF behind a 50 ohm driver, whose far node rings
vstep in 0 1.8
rdriver in n0 50
cn0 n0 0 5f
r1 n0 m1 0.5
l1 m1 n1 1n
c1 n1 0 10f
r2 n1 m2 0.5
l2 m2 n2 1n
c2 n2 0 10f
r3 n2 m3 0.5
l3 m3 n3 1n
c3 n3 0 10f
r4 n3 m4 0.5
l4 m4 n4 1n
c4 n4 0 10f
r5 n4 m5 0.5
l5 m5 n5 1n
c5 n5 0 10f
r6 n5 m6 0.5
l6 m6 n6 1n
c6 n6 0 10f
r7 n6 m7 0.5
l7 m7 n7 1n
c7 n7 0 10f
r8 n7 m8 0.5
l8 m8 n8 1n
c8 n8 0 10f
r9 n8 m9 0.5
l9 m9 n9 1n
c9 n9 0 10f
r10 n9 m10 0.5
l10 m10 n10 1n
c10 n10 0 10f
r11 n10 m11 0.5
l11 m11 n11 1n
c11 n11 0 10f
r12 n11 m12 0.5
l12 m12 n12 1n
c12 n12 0 10f
.end
