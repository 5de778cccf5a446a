RC tree rc_29, 55 nodes, reach 40, written by tests/cases/trees/generate.py with seed 35: python3 tests/cases/trees/generate.py tests/cases/trees
vstep n0 0 1.8
rdriver n0 n1 22.34
c1 n1 0 8.388f
r2 n1 n2 63.51
c2 n2 0 0.8683f
r3 n2 n3 14.55
c3 n3 0 13.63f
r4 n2 n4 13.57
c4 n4 0 5.07f
r5 n1 n5 43.57
c5 n5 0 0.6227f
r6 n3 n6 23.66
c6 n6 0 0.9676f
r7 n1 n7 382.4
c7 n7 0 1.918f
r8 n1 n8 19.87
c8 n8 0 5.215f
r9 n2 n9 39.34
c9 n9 0 16.24f
r10 n3 n10 14.87
c10 n10 0 1.025f
r11 n7 n11 35.28
c11 n11 0 0.6301f
r12 n6 n12 41.63
c12 n12 0 0.817f
r13 n7 n13 85.58
c13 n13 0 6.706f
r14 n6 n14 7.91
c14 n14 0 1.867f
r15 n8 n15 237
c15 n15 0 1.496f
r16 n2 n16 35.74
c16 n16 0 0.756f
r17 n6 n17 14.73
c17 n17 0 15.78f
r18 n17 n18 8.341
c18 n18 0 1.031f
r19 n6 n19 11.28
c19 n19 0 6.467f
r20 n15 n20 283.6
c20 n20 0 10.96f
r21 n2 n21 13.93
c21 n21 0 10.91f
r22 n12 n22 100.5
c22 n22 0 0.5484f
r23 n18 n23 282.2
c23 n23 0 7.412f
r24 n18 n24 119.5
c24 n24 0 6.398f
r25 n8 n25 5.259
c25 n25 0 15.57f
r26 n15 n26 22.85
c26 n26 0 5.853f
r27 n10 n27 37.99
c27 n27 0 17.93f
r28 n3 n28 29.31
c28 n28 0 17.76f
r29 n17 n29 33.75
c29 n29 0 15.4f
r30 n16 n30 7.93
c30 n30 0 3.599f
r31 n13 n31 42.31
c31 n31 0 2.896f
r32 n7 n32 99.49
c32 n32 0 5.692f
r33 n14 n33 35.55
c33 n33 0 8.919f
r34 n10 n34 19.72
c34 n34 0 0.9617f
r35 n33 n35 257.2
c35 n35 0 12.95f
r36 n17 n36 184.8
c36 n36 0 1.571f
r37 n23 n37 25.88
c37 n37 0 6.628f
r38 n35 n38 8.574
c38 n38 0 8.82f
r39 n5 n39 162.4
c39 n39 0 0.8807f
r40 n11 n40 70.83
c40 n40 0 18.86f
r41 n39 n41 95.76
c41 n41 0 1.38f
r42 n2 n42 89.01
c42 n42 0 9.062f
r43 n20 n43 7.375
c43 n43 0 3.997f
r44 n16 n44 6.937
c44 n44 0 2.021f
r45 n27 n45 39.98
c45 n45 0 5.826f
r46 n37 n46 88.54
c46 n46 0 11.98f
r47 n34 n47 58.95
c47 n47 0 3.59f
r48 n24 n48 95.28
c48 n48 0 10.9f
r49 n25 n49 12.18
c49 n49 0 19.64f
r50 n25 n50 43.67
c50 n50 0 1.468f
r51 n23 n51 5.785
c51 n51 0 3.161f
r52 n46 n52 37.19
c52 n52 0 3.087f
r53 n29 n53 7.564
c53 n53 0 1.19f
r54 n20 n54 41.9
c54 n54 0 0.5474f
r55 n18 n55 31.73
c55 n55 0 12.55f
.end
