RC tree rc_15, 14 nodes, reach 3, written by tests/cases/trees/generate.py with seed 35: python3 tests/cases/trees/generate.py tests/cases/trees
vstep n0 0 1.8
rdriver n0 n1 10.72
c1 n1 0 1.596f
r2 n1 n2 8.451
c2 n2 0 1.011f
r3 n1 n3 20.59
c3 n3 0 0.5328f
r4 n2 n4 112
c4 n4 0 1.017f
r5 n3 n5 192.9
c5 n5 0 0.5858f
r6 n4 n6 5.853
c6 n6 0 1.438f
r7 n5 n7 59.6
c7 n7 0 16.78f
r8 n5 n8 57.74
c8 n8 0 3.759f
r9 n6 n9 46.11
c9 n9 0 0.8451f
r10 n7 n10 5.506
c10 n10 0 1.374f
r11 n8 n11 48.65
c11 n11 0 3.884f
r12 n9 n12 116
c12 n12 0 12.12f
r13 n12 n13 144.4
c13 n13 0 1.325f
r14 n13 n14 52.87
c14 n14 0 2.034f
.end
