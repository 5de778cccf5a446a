RC tree rc_12, 28 nodes, reach 5, written by tests/cases/trees/generate.py with seed 35: python3 tests/cases/trees/generate.py tests/cases/trees
vstep n0 0 1.8
rdriver n0 n1 31.06
c1 n1 0 1.246f
r2 n1 n2 107.1
c2 n2 0 5.282f
r3 n2 n3 109.8
c3 n3 0 0.6283f
r4 n2 n4 12.93
c4 n4 0 16.1f
r5 n1 n5 27.55
c5 n5 0 13.91f
r6 n5 n6 237.1
c6 n6 0 10.78f
r7 n3 n7 19.49
c7 n7 0 8.012f
r8 n3 n8 357.4
c8 n8 0 2.094f
r9 n6 n9 44.11
c9 n9 0 3.484f
r10 n7 n10 33.24
c10 n10 0 15f
r11 n7 n11 11.53
c11 n11 0 0.9346f
r12 n7 n12 29.27
c12 n12 0 0.8977f
r13 n9 n13 33.95
c13 n13 0 2.151f
r14 n9 n14 46.57
c14 n14 0 4.091f
r15 n12 n15 5.636
c15 n15 0 4.354f
r16 n13 n16 229.7
c16 n16 0 3.043f
r17 n15 n17 5.155
c17 n17 0 3.948f
r18 n17 n18 16.17
c18 n18 0 6.61f
r19 n15 n19 286.4
c19 n19 0 7.305f
r20 n19 n20 110.3
c20 n20 0 3.328f
r21 n20 n21 130.8
c21 n21 0 0.6376f
r22 n17 n22 133.6
c22 n22 0 3.236f
r23 n19 n23 177.1
c23 n23 0 1.185f
r24 n22 n24 27.24
c24 n24 0 4.641f
r25 n20 n25 12.79
c25 n25 0 4.552f
r26 n23 n26 164.1
c26 n26 0 0.9565f
r27 n25 n27 69.91
c27 n27 0 4.085f
r28 n27 n28 118.1
c28 n28 0 5.506f
.end
