RC tree rc_23, 27 nodes, reach 1, written by tests/cases/trees/generate.py with seed 35: python3 tests/cases/trees/generate.py tests/cases/trees
vstep n0 0 1.8
rdriver n0 n1 10.15
c1 n1 0 4.915f
r2 n1 n2 125.8
c2 n2 0 1.216f
r3 n2 n3 164
c3 n3 0 17.41f
r4 n3 n4 319.9
c4 n4 0 14.41f
r5 n4 n5 19.74
c5 n5 0 0.5094f
r6 n5 n6 130.8
c6 n6 0 11.8f
r7 n6 n7 33.19
c7 n7 0 4.237f
r8 n7 n8 150.4
c8 n8 0 0.6014f
r9 n8 n9 17.69
c9 n9 0 4.353f
r10 n9 n10 131.2
c10 n10 0 2.42f
r11 n10 n11 5.036
c11 n11 0 5.955f
r12 n11 n12 6.179
c12 n12 0 5.983f
r13 n12 n13 22.43
c13 n13 0 0.6958f
r14 n13 n14 376.1
c14 n14 0 1.411f
r15 n14 n15 62.78
c15 n15 0 0.6592f
r16 n15 n16 10.66
c16 n16 0 15.57f
r17 n16 n17 6.017
c17 n17 0 9.377f
r18 n17 n18 25.77
c18 n18 0 1.501f
r19 n18 n19 6.806
c19 n19 0 14.49f
r20 n19 n20 8.77
c20 n20 0 1.158f
r21 n20 n21 100.7
c21 n21 0 1.631f
r22 n21 n22 89.24
c22 n22 0 0.5148f
r23 n22 n23 221.3
c23 n23 0 1.001f
r24 n23 n24 47.69
c24 n24 0 4.081f
r25 n24 n25 171.8
c25 n25 0 7.235f
r26 n25 n26 100.2
c26 n26 0 3.456f
r27 n26 n27 6.156
c27 n27 0 0.6857f
.end
