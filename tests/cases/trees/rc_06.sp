RC tree rc_06, 48 nodes, reach 2, written by tests/cases/trees/generate.py with seed 35: python3 tests/cases/trees/generate.py tests/cases/trees
vstep n0 0 1.8
rdriver n0 n1 128.2
c1 n1 0 1.478f
r2 n1 n2 46.64
c2 n2 0 1.384f
r3 n2 n3 60.81
c3 n3 0 0.7006f
r4 n2 n4 233.6
c4 n4 0 7.899f
r5 n4 n5 23.16
c5 n5 0 13.24f
r6 n5 n6 11.48
c6 n6 0 13.39f
r7 n5 n7 358.8
c7 n7 0 1.257f
r8 n7 n8 251.9
c8 n8 0 1.341f
r9 n8 n9 287.2
c9 n9 0 2.736f
r10 n9 n10 48.49
c10 n10 0 5.871f
r11 n9 n11 40.26
c11 n11 0 3.51f
r12 n11 n12 98.08
c12 n12 0 19.72f
r13 n12 n13 24.61
c13 n13 0 7.241f
r14 n12 n14 27.44
c14 n14 0 6.633f
r15 n14 n15 19.71
c15 n15 0 0.5019f
r16 n15 n16 58.4
c16 n16 0 0.993f
r17 n16 n17 146.9
c17 n17 0 0.7603f
r18 n17 n18 112.7
c18 n18 0 0.822f
r19 n18 n19 9.08
c19 n19 0 1.856f
r20 n19 n20 21.39
c20 n20 0 1.496f
r21 n19 n21 33.91
c21 n21 0 5.023f
r22 n21 n22 22.16
c22 n22 0 6.876f
r23 n22 n23 74.23
c23 n23 0 1.202f
r24 n22 n24 341.4
c24 n24 0 0.7309f
r25 n24 n25 217
c25 n25 0 0.8019f
r26 n24 n26 9.717
c26 n26 0 1.26f
r27 n25 n27 16.38
c27 n27 0 3.548f
r28 n26 n28 5.449
c28 n28 0 7.031f
r29 n27 n29 30.93
c29 n29 0 1.228f
r30 n28 n30 57.29
c30 n30 0 12.44f
r31 n30 n31 12.93
c31 n31 0 4.098f
r32 n31 n32 9.37
c32 n32 0 0.9664f
r33 n31 n33 48.3
c33 n33 0 0.8337f
r34 n33 n34 201.6
c34 n34 0 1.13f
r35 n33 n35 13.97
c35 n35 0 0.9369f
r36 n34 n36 318.1
c36 n36 0 19.94f
r37 n36 n37 30.97
c37 n37 0 5.597f
r38 n37 n38 34.41
c38 n38 0 1.197f
r39 n37 n39 121.2
c39 n39 0 17.45f
r40 n39 n40 37.25
c40 n40 0 4.772f
r41 n40 n41 14.88
c41 n41 0 0.8688f
r42 n41 n42 48.32
c42 n42 0 0.8487f
r43 n41 n43 17.92
c43 n43 0 7.452f
r44 n43 n44 173
c44 n44 0 7.471f
r45 n43 n45 6.476
c45 n45 0 14.95f
r46 n44 n46 17.99
c46 n46 0 18.43f
r47 n45 n47 260.3
c47 n47 0 2.467f
r48 n47 n48 201.3
c48 n48 0 0.7705f
.end
