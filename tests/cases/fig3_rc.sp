Fig. 3 of Power Analysis of VLSI Interconnect with RLC Tree Models and Model Reduction, RC, every inductor shorted
* main line R1 to R8 from the source, side arm R9 and R10 from n1, each capacitor at the far end of its resistor
vstep in 0 3.3
r1 in n1 10
c1 n1 0 0.114p
r2 n1 n2 72
c2 n2 0 1.238p
r3 n2 n3 34
c3 n3 0 0.021p
r4 n3 n4 96
c4 n4 0 0.028p
r5 n4 n5 72
c5 n5 0 0.007p
r6 n5 n6 10
c6 n6 0 1.048p
r7 n6 n7 120
c7 n7 0 0.47p
r8 n7 n8 24
c8 n8 0 0.2p
r9 n1 n9 48
c9 n9 0 0.007p
r10 n9 n10 24
c10 n10 0 0.2p
.end
