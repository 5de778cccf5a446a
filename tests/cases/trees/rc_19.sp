RC tree rc_19, 64 nodes, reach 10, written by tests/cases/trees/generate.py with seed 35: python3 tests/cases/trees/generate.py tests/cases/trees
vstep n0 0 1.8
rdriver n0 n1 78.5
c1 n1 0 0.622f
r2 n1 n2 259
c2 n2 0 2.838f
r3 n2 n3 114.6
c3 n3 0 1.491f
r4 n2 n4 19.17
c4 n4 0 5.754f
r5 n3 n5 30.42
c5 n5 0 13.51f
r6 n4 n6 134.7
c6 n6 0 4.773f
r7 n4 n7 95.56
c7 n7 0 3.763f
r8 n2 n8 19.95
c8 n8 0 4.871f
r9 n5 n9 8.289
c9 n9 0 3.15f
r10 n6 n10 9.448
c10 n10 0 11.19f
r11 n7 n11 120.5
c11 n11 0 5.646f
r12 n11 n12 144.8
c12 n12 0 0.7369f
r13 n6 n13 136.7
c13 n13 0 1.242f
r14 n12 n14 8.21
c14 n14 0 3.022f
r15 n11 n15 8.465
c15 n15 0 0.7505f
r16 n12 n16 10.93
c16 n16 0 0.5336f
r17 n9 n17 10.79
c17 n17 0 8.878f
r18 n9 n18 10.19
c18 n18 0 11.77f
r19 n10 n19 7.944
c19 n19 0 2.517f
r20 n11 n20 25.58
c20 n20 0 1.731f
r21 n20 n21 370.2
c21 n21 0 0.9625f
r22 n14 n22 9.963
c22 n22 0 0.7503f
r23 n20 n23 13.38
c23 n23 0 1.52f
r24 n16 n24 56.75
c24 n24 0 3.75f
r25 n18 n25 51.49
c25 n25 0 7.971f
r26 n19 n26 249.6
c26 n26 0 1.807f
r27 n19 n27 70.81
c27 n27 0 3.15f
r28 n21 n28 43.55
c28 n28 0 10.45f
r29 n20 n29 65.77
c29 n29 0 0.7967f
r30 n29 n30 27.02
c30 n30 0 0.6954f
r31 n27 n31 67.25
c31 n31 0 4.095f
r32 n30 n32 47.37
c32 n32 0 9.755f
r33 n26 n33 184.6
c33 n33 0 18.53f
r34 n24 n34 349.3
c34 n34 0 6.947f
r35 n25 n35 26.56
c35 n35 0 19.5f
r36 n28 n36 162.9
c36 n36 0 1.339f
r37 n33 n37 10.37
c37 n37 0 1.656f
r38 n28 n38 38.42
c38 n38 0 2.032f
r39 n31 n39 8.042
c39 n39 0 11.26f
r40 n39 n40 343.6
c40 n40 0 7.896f
r41 n35 n41 6.833
c41 n41 0 0.6085f
r42 n40 n42 93.62
c42 n42 0 1.431f
r43 n33 n43 7.954
c43 n43 0 2.811f
r44 n42 n44 40.91
c44 n44 0 1.017f
r45 n36 n45 302.6
c45 n45 0 13.61f
r46 n38 n46 7.614
c46 n46 0 10.46f
r47 n46 n47 307.2
c47 n47 0 1.216f
r48 n44 n48 105.9
c48 n48 0 1.444f
r49 n41 n49 30.74
c49 n49 0 7.417f
r50 n48 n50 31.85
c50 n50 0 1.995f
r51 n48 n51 54.31
c51 n51 0 9.385f
r52 n47 n52 16.42
c52 n52 0 7.444f
r53 n46 n53 25.26
c53 n53 0 0.6187f
r54 n45 n54 51.95
c54 n54 0 0.8792f
r55 n50 n55 123
c55 n55 0 0.9586f
r56 n51 n56 256.7
c56 n56 0 1.998f
r57 n50 n57 256.7
c57 n57 0 17.94f
r58 n53 n58 130.2
c58 n58 0 10.84f
r59 n49 n59 66.18
c59 n59 0 0.9773f
r60 n56 n60 228.8
c60 n60 0 1.83f
r61 n60 n61 142.1
c61 n61 0 1.93f
r62 n52 n62 202.2
c62 n62 0 0.5698f
r63 n62 n63 10.3
c63 n63 0 2.216f
r64 n55 n64 176.1
c64 n64 0 3.097f
.end
