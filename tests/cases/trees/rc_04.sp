RC tree rc_04, 40 nodes, reach 1, written by tests/cases/trees/generate.py with seed 35: python3 tests/cases/trees/generate.py tests/cases/trees
vstep n0 0 1.8
rdriver n0 n1 203.4
c1 n1 0 5.249f
r2 n1 n2 103.5
c2 n2 0 10.24f
r3 n2 n3 111.4
c3 n3 0 15.52f
r4 n3 n4 7.82
c4 n4 0 13.12f
r5 n4 n5 6.681
c5 n5 0 0.6608f
r6 n5 n6 33.97
c6 n6 0 0.6289f
r7 n6 n7 121
c7 n7 0 14.62f
r8 n7 n8 18.12
c8 n8 0 8.06f
r9 n8 n9 142.5
c9 n9 0 3.999f
r10 n9 n10 232.6
c10 n10 0 0.88f
r11 n10 n11 86.19
c11 n11 0 1.55f
r12 n11 n12 238.7
c12 n12 0 17.36f
r13 n12 n13 21.72
c13 n13 0 1.855f
r14 n13 n14 204.6
c14 n14 0 2.224f
r15 n14 n15 288.3
c15 n15 0 1.454f
r16 n15 n16 6.568
c16 n16 0 0.6199f
r17 n16 n17 233.4
c17 n17 0 18.73f
r18 n17 n18 27.26
c18 n18 0 4.706f
r19 n18 n19 171.4
c19 n19 0 9.754f
r20 n19 n20 11.35
c20 n20 0 1.77f
r21 n20 n21 29.28
c21 n21 0 18.66f
r22 n21 n22 47.38
c22 n22 0 1.389f
r23 n22 n23 6.831
c23 n23 0 0.7687f
r24 n23 n24 118.6
c24 n24 0 1.247f
r25 n24 n25 14.56
c25 n25 0 7.039f
r26 n25 n26 160.2
c26 n26 0 19.17f
r27 n26 n27 27.41
c27 n27 0 15.61f
r28 n27 n28 83.06
c28 n28 0 0.5172f
r29 n28 n29 6.03
c29 n29 0 1.374f
r30 n29 n30 339.2
c30 n30 0 16.24f
r31 n30 n31 28.38
c31 n31 0 14.28f
r32 n31 n32 17.53
c32 n32 0 0.8187f
r33 n32 n33 27.36
c33 n33 0 4.696f
r34 n33 n34 45.39
c34 n34 0 2.673f
r35 n34 n35 133.9
c35 n35 0 7.951f
r36 n35 n36 30.15
c36 n36 0 1.577f
r37 n36 n37 187.9
c37 n37 0 2.128f
r38 n37 n38 12.24
c38 n38 0 3.598f
r39 n38 n39 47.28
c39 n39 0 13.87f
r40 n39 n40 8.11
c40 n40 0 8.474f
.end
