RC tree rc_30, 12 nodes, reach 2, written by tests/cases/trees/generate.py with seed 35: python3 tests/cases/trees/generate.py tests/cases/trees
vstep n0 0 1.8
rdriver n0 n1 32.34
c1 n1 0 11.2f
r2 n1 n2 14.2
c2 n2 0 15.85f
r3 n2 n3 58.69
c3 n3 0 15.36f
r4 n3 n4 21.9
c4 n4 0 4.624f
r5 n3 n5 369.1
c5 n5 0 9.928f
r6 n5 n6 228.7
c6 n6 0 0.5015f
r7 n6 n7 192.8
c7 n7 0 5.133f
r8 n7 n8 23.75
c8 n8 0 4.035f
r9 n8 n9 5.742
c9 n9 0 1.026f
r10 n9 n10 199.2
c10 n10 0 0.5396f
r11 n9 n11 179.3
c11 n11 0 10.36f
r12 n10 n12 5.662
c12 n12 0 17.33f
.end
