RC tree rc_20, 23 nodes, reach 3, written by tests/cases/trees/generate.py with seed 35: python3 tests/cases/trees/generate.py tests/cases/trees
vstep n0 0 1.8
rdriver n0 n1 512.7
c1 n1 0 6.607f
r2 n1 n2 199.5
c2 n2 0 19.62f
r3 n1 n3 291.9
c3 n3 0 1.197f
r4 n1 n4 13.65
c4 n4 0 0.8953f
r5 n4 n5 10.89
c5 n5 0 3.325f
r6 n4 n6 73.78
c6 n6 0 1.49f
r7 n5 n7 134.9
c7 n7 0 13.72f
r8 n6 n8 124.2
c8 n8 0 9.166f
r9 n8 n9 240.2
c9 n9 0 7.889f
r10 n8 n10 262
c10 n10 0 1.258f
r11 n8 n11 8.551
c11 n11 0 0.8395f
r12 n9 n12 41
c12 n12 0 2.279f
r13 n11 n13 15.62
c13 n13 0 5.728f
r14 n12 n14 204.9
c14 n14 0 0.6078f
r15 n13 n15 8.373
c15 n15 0 2.67f
r16 n15 n16 175.9
c16 n16 0 6.626f
r17 n14 n17 286.6
c17 n17 0 0.9507f
r18 n16 n18 8.886
c18 n18 0 3.206f
r19 n16 n19 55.06
c19 n19 0 1.263f
r20 n17 n20 6.274
c20 n20 0 0.7714f
r21 n19 n21 137.1
c21 n21 0 0.8232f
r22 n21 n22 27.06
c22 n22 0 1.078f
r23 n21 n23 25.42
c23 n23 0 16.29f
.end
