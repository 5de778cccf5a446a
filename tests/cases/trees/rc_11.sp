RC tree rc_11, 36 nodes, reach 5, written by tests/cases/trees/generate.py with seed 35: python3 tests/cases/trees/generate.py tests/cases/trees
vstep n0 0 1.8
rdriver n0 n1 130.1
c1 n1 0 0.7252f
r2 n1 n2 6.528
c2 n2 0 0.978f
r3 n2 n3 116.6
c3 n3 0 2.18f
r4 n2 n4 30.58
c4 n4 0 0.7495f
r5 n2 n5 9.302
c5 n5 0 9.681f
r6 n3 n6 294.6
c6 n6 0 2.536f
r7 n3 n7 40.52
c7 n7 0 6.473f
r8 n4 n8 268.4
c8 n8 0 6.156f
r9 n5 n9 12.38
c9 n9 0 1.118f
r10 n8 n10 117.8
c10 n10 0 1.063f
r11 n9 n11 20.42
c11 n11 0 2.453f
r12 n8 n12 107.5
c12 n12 0 1.295f
r13 n9 n13 207.9
c13 n13 0 3.336f
r14 n9 n14 12.79
c14 n14 0 11.44f
r15 n14 n15 10.29
c15 n15 0 4.103f
r16 n13 n16 72.11
c16 n16 0 17.82f
r17 n12 n17 84.26
c17 n17 0 0.5091f
r18 n16 n18 241.8
c18 n18 0 1.37f
r19 n18 n19 86.91
c19 n19 0 8.945f
r20 n17 n20 340.7
c20 n20 0 0.6875f
r21 n18 n21 194.1
c21 n21 0 3.914f
r22 n17 n22 222.5
c22 n22 0 5.882f
r23 n20 n23 10.6
c23 n23 0 9.793f
r24 n22 n24 178.7
c24 n24 0 1.506f
r25 n20 n25 109.1
c25 n25 0 1.615f
r26 n24 n26 24.54
c26 n26 0 2.604f
r27 n25 n27 23.98
c27 n27 0 2.167f
r28 n24 n28 366.7
c28 n28 0 9.582f
r29 n25 n29 24.18
c29 n29 0 11.75f
r30 n27 n30 24
c30 n30 0 3.529f
r31 n28 n31 179.8
c31 n31 0 6.136f
r32 n31 n32 387.7
c32 n32 0 0.5735f
r33 n28 n33 96
c33 n33 0 13.78f
r34 n33 n34 107.1
c34 n34 0 19.19f
r35 n34 n35 255.5
c35 n35 0 1.843f
r36 n35 n36 5.232
c36 n36 0 0.6937f
.end
