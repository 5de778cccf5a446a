RC tree rc_14, 71 nodes, reach 2, written by tests/cases/trees/generate.py with seed 35: python3 tests/cases/trees/generate.py tests/cases/trees
vstep n0 0 1.8
rdriver n0 n1 867.7
c1 n1 0 2.871f
r2 n1 n2 166.8
c2 n2 0 9.806f
r3 n2 n3 51.51
c3 n3 0 18.2f
r4 n2 n4 8.338
c4 n4 0 1.491f
r5 n3 n5 5.638
c5 n5 0 4.453f
r6 n5 n6 10.93
c6 n6 0 2.752f
r7 n6 n7 52.96
c7 n7 0 2.474f
r8 n6 n8 126.2
c8 n8 0 14.64f
r9 n8 n9 67.24
c9 n9 0 14.16f
r10 n8 n10 118.9
c10 n10 0 0.83f
r11 n9 n11 160.4
c11 n11 0 1.385f
r12 n11 n12 64.18
c12 n12 0 1.013f
r13 n11 n13 369.5
c13 n13 0 2.55f
r14 n12 n14 31.48
c14 n14 0 7.782f
r15 n13 n15 291.6
c15 n15 0 2.159f
r16 n15 n16 224.7
c16 n16 0 0.7539f
r17 n15 n17 30.33
c17 n17 0 5.255f
r18 n17 n18 9.977
c18 n18 0 3.284f
r19 n17 n19 8.428
c19 n19 0 0.6619f
r20 n18 n20 17.15
c20 n20 0 4.287f
r21 n19 n21 156
c21 n21 0 0.6804f
r22 n21 n22 30.1
c22 n22 0 0.5639f
r23 n22 n23 21.25
c23 n23 0 7.055f
r24 n22 n24 16.25
c24 n24 0 19.28f
r25 n23 n25 73.07
c25 n25 0 12.14f
r26 n24 n26 101.2
c26 n26 0 0.7628f
r27 n25 n27 84.66
c27 n27 0 1.816f
r28 n26 n28 27.04
c28 n28 0 17.29f
r29 n28 n29 5.086
c29 n29 0 1.611f
r30 n29 n30 260.4
c30 n30 0 0.9217f
r31 n30 n31 120.7
c31 n31 0 4.695f
r32 n30 n32 6.216
c32 n32 0 19.81f
r33 n32 n33 356
c33 n33 0 1.551f
r34 n33 n34 331.9
c34 n34 0 1.445f
r35 n34 n35 256.8
c35 n35 0 0.6976f
r36 n35 n36 137
c36 n36 0 1.02f
r37 n35 n37 33.89
c37 n37 0 10.92f
r38 n36 n38 7.186
c38 n38 0 17.35f
r39 n37 n39 50.34
c39 n39 0 1.836f
r40 n38 n40 5.195
c40 n40 0 6.663f
r41 n39 n41 88.29
c41 n41 0 9.424f
r42 n41 n42 49.43
c42 n42 0 9.528f
r43 n42 n43 142.1
c43 n43 0 2.661f
r44 n43 n44 6.211
c44 n44 0 11.45f
r45 n44 n45 9.477
c45 n45 0 3.033f
r46 n44 n46 55.68
c46 n46 0 1.892f
r47 n45 n47 8.292
c47 n47 0 0.8649f
r48 n47 n48 12.55
c48 n48 0 2.247f
r49 n47 n49 120.2
c49 n49 0 3.349f
r50 n49 n50 9.306
c50 n50 0 2.661f
r51 n49 n51 5.798
c51 n51 0 13.86f
r52 n50 n52 300.1
c52 n52 0 5.74f
r53 n52 n53 8.346
c53 n53 0 2.256f
r54 n53 n54 7.931
c54 n54 0 1.862f
r55 n53 n55 135.9
c55 n55 0 6.848f
r56 n55 n56 221.3
c56 n56 0 1.002f
r57 n55 n57 31.59
c57 n57 0 2.39f
r58 n56 n58 28.17
c58 n58 0 3.765f
r59 n58 n59 6.961
c59 n59 0 12.45f
r60 n59 n60 145.9
c60 n60 0 3.136f
r61 n60 n61 214.3
c61 n61 0 4.199f
r62 n60 n62 29.47
c62 n62 0 11.16f
r63 n61 n63 77.33
c63 n63 0 10.02f
r64 n63 n64 5.811
c64 n64 0 1.377f
r65 n63 n65 7.724
c65 n65 0 1.367f
r66 n64 n66 5.662
c66 n66 0 0.9171f
r67 n65 n67 199.6
c67 n67 0 0.7376f
r68 n66 n68 41.48
c68 n68 0 6.872f
r69 n68 n69 43.03
c69 n69 0 0.7905f
r70 n68 n70 31.55
c70 n70 0 4.453f
r71 n69 n71 222
c71 n71 0 2.213f
.end
