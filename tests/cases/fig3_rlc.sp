Fig. 3 of Power Analysis of VLSI Interconnect with RLC Tree Models and Model Reduction, RLC
* main line R1 to R8 from the source, side arm R9 and R10 from n1, each capacitor at the far end of its resistor
vstep in 0 3.3
r1 in n1 10
c1 n1 0 0.114p
r2 n1 m2 72
l2 m2 n2 5.85n
c2 n2 0 1.238p
r3 n2 m3 34
l3 m3 n3 2.76n
c3 n3 0 0.021p
r4 n3 m4 96
l4 m4 n4 7.80n
c4 n4 0 0.028p
r5 n4 m5 72
l5 m5 n5 5.85n
c5 n5 0 0.007p
r6 n5 m6 10
l6 m6 n6 0.81n
c6 n6 0 1.048p
r7 n6 m7 120
l7 m7 n7 9.75n
c7 n7 0 0.47p
r8 n7 m8 24
l8 m8 n8 1.95n
c8 n8 0 0.2p
r9 n1 m9 48
l9 m9 n9 3.9n
c9 n9 0 0.007p
r10 n9 m10 24
l10 m10 n10 1.95n
c10 n10 0 0.2p
.end
