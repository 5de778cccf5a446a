RC tree rc_28, 57 nodes, reach 5, written by tests/cases/trees/generate.py with seed 35: python3 tests/cases/trees/generate.py tests/cases/trees
vstep n0 0 1.8
rdriver n0 n1 141.2
c1 n1 0 3.708f
r2 n1 n2 20.83
c2 n2 0 17.21f
r3 n2 n3 5.808
c3 n3 0 1.03f
r4 n3 n4 6.061
c4 n4 0 7.605f
r5 n3 n5 89.13
c5 n5 0 4.083f
r6 n4 n6 7.331
c6 n6 0 16.3f
r7 n6 n7 12.75
c7 n7 0 8.549f
r8 n3 n8 5.205
c8 n8 0 2.008f
r9 n5 n9 171.2
c9 n9 0 0.6326f
r10 n9 n10 27.65
c10 n10 0 2.528f
r11 n6 n11 381.3
c11 n11 0 0.7362f
r12 n9 n12 93.39
c12 n12 0 6.632f
r13 n12 n13 29.25
c13 n13 0 5.079f
r14 n9 n14 6.898
c14 n14 0 2.673f
r15 n13 n15 38.51
c15 n15 0 12.36f
r16 n14 n16 189.5
c16 n16 0 2.489f
r17 n12 n17 214.3
c17 n17 0 19.42f
r18 n13 n18 30.61
c18 n18 0 0.7524f
r19 n18 n19 48.78
c19 n19 0 0.5598f
r20 n16 n20 298.7
c20 n20 0 0.7335f
r21 n19 n21 157
c21 n21 0 2.804f
r22 n17 n22 126.5
c22 n22 0 3.503f
r23 n19 n23 110.4
c23 n23 0 6.698f
r24 n23 n24 225.8
c24 n24 0 12.33f
r25 n21 n25 30.86
c25 n25 0 6.233f
r26 n21 n26 25.3
c26 n26 0 0.7479f
r27 n25 n27 85.87
c27 n27 0 8.103f
r28 n26 n28 6.131
c28 n28 0 16.68f
r29 n28 n29 67.04
c29 n29 0 10.58f
r30 n28 n30 202.2
c30 n30 0 0.6538f
r31 n29 n31 150.1
c31 n31 0 1.898f
r32 n28 n32 18.61
c32 n32 0 14.73f
r33 n29 n33 41.64
c33 n33 0 9.485f
r34 n33 n34 19
c34 n34 0 0.9907f
r35 n31 n35 11.96
c35 n35 0 4.907f
r36 n32 n36 20.17
c36 n36 0 1.965f
r37 n35 n37 8.008
c37 n37 0 4.684f
r38 n34 n38 254.3
c38 n38 0 1.256f
r39 n38 n39 5.406
c39 n39 0 0.7346f
r40 n36 n40 18.67
c40 n40 0 2.701f
r41 n36 n41 40.24
c41 n41 0 1.364f
r42 n40 n42 14.68
c42 n42 0 8.392f
r43 n39 n43 5.372
c43 n43 0 13.25f
r44 n40 n44 19.39
c44 n44 0 0.8725f
r45 n41 n45 37.31
c45 n45 0 1.857f
r46 n41 n46 370.4
c46 n46 0 1.401f
r47 n43 n47 43.44
c47 n47 0 3.459f
r48 n43 n48 38.73
c48 n48 0 1.069f
r49 n45 n49 318.6
c49 n49 0 1.059f
r50 n49 n50 98.09
c50 n50 0 3.437f
r51 n47 n51 7.137
c51 n51 0 8.449f
r52 n48 n52 90.72
c52 n52 0 6.748f
r53 n50 n53 16.92
c53 n53 0 10.3f
r54 n51 n54 68.85
c54 n54 0 10.99f
r55 n53 n55 8.524
c55 n55 0 1.383f
r56 n54 n56 8.484
c56 n56 0 1.158f
r57 n54 n57 357.4
c57 n57 0 2.578f
.end
