RC tree rc_10, 111 nodes, reach 5, written by tests/cases/trees/generate.py with seed 35: python3 tests/cases/trees/generate.py tests/cases/trees
vstep n0 0 1.8
rdriver n0 n1 160.9
c1 n1 0 12.94f
r2 n1 n2 273.2
c2 n2 0 0.6253f
r3 n1 n3 7.469
c3 n3 0 7.888f
r4 n1 n4 89.79
c4 n4 0 2.203f
r5 n2 n5 86.57
c5 n5 0 6.351f
r6 n3 n6 119.4
c6 n6 0 1.074f
r7 n2 n7 257.8
c7 n7 0 0.6588f
r8 n3 n8 13.54
c8 n8 0 2.144f
r9 n8 n9 15.91
c9 n9 0 10.52f
r10 n7 n10 40.06
c10 n10 0 2.583f
r11 n8 n11 21.9
c11 n11 0 2.575f
r12 n11 n12 6.674
c12 n12 0 2.122f
r13 n9 n13 5.811
c13 n13 0 3.018f
r14 n10 n14 5.171
c14 n14 0 9.662f
r15 n10 n15 40.39
c15 n15 0 2.47f
r16 n11 n16 79.07
c16 n16 0 1.64f
r17 n12 n17 195.7
c17 n17 0 5.41f
r18 n14 n18 140.4
c18 n18 0 11.96f
r19 n17 n19 9.49
c19 n19 0 0.8358f
r20 n17 n20 5.796
c20 n20 0 2.102f
r21 n20 n21 289.5
c21 n21 0 16.18f
r22 n19 n22 326.4
c22 n22 0 8.208f
r23 n19 n23 34.72
c23 n23 0 2.621f
r24 n19 n24 166.1
c24 n24 0 0.6853f
r25 n21 n25 66.98
c25 n25 0 1.324f
r26 n25 n26 12.36
c26 n26 0 8.851f
r27 n26 n27 189.3
c27 n27 0 16.71f
r28 n26 n28 11.83
c28 n28 0 5.462f
r29 n24 n29 57.24
c29 n29 0 1.778f
r30 n28 n30 37.25
c30 n30 0 4.137f
r31 n29 n31 262.9
c31 n31 0 1.408f
r32 n30 n32 136.8
c32 n32 0 1.406f
r33 n29 n33 123.6
c33 n33 0 2.077f
r34 n32 n34 7.348
c34 n34 0 1.458f
r35 n32 n35 5.761
c35 n35 0 4.846f
r36 n33 n36 221.8
c36 n36 0 4.646f
r37 n34 n37 19.01
c37 n37 0 2.181f
r38 n33 n38 17.55
c38 n38 0 2.923f
r39 n38 n39 12.4
c39 n39 0 5.946f
r40 n38 n40 46.49
c40 n40 0 0.7522f
r41 n38 n41 376.4
c41 n41 0 0.526f
r42 n39 n42 6.93
c42 n42 0 19.09f
r43 n41 n43 350.4
c43 n43 0 1.016f
r44 n40 n44 151.2
c44 n44 0 1.534f
r45 n40 n45 368.6
c45 n45 0 2.899f
r46 n43 n46 8.746
c46 n46 0 3.657f
r47 n44 n47 76.12
c47 n47 0 2.027f
r48 n43 n48 344.6
c48 n48 0 6.837f
r49 n47 n49 5.847
c49 n49 0 4.152f
r50 n48 n50 18.55
c50 n50 0 1.476f
r51 n47 n51 98.88
c51 n51 0 1.95f
r52 n51 n52 34.62
c52 n52 0 15.06f
r53 n52 n53 151.2
c53 n53 0 8.048f
r54 n52 n54 6.539
c54 n54 0 13.06f
r55 n54 n55 36.93
c55 n55 0 0.9395f
r56 n54 n56 6.862
c56 n56 0 2.867f
r57 n53 n57 94.25
c57 n57 0 2.186f
r58 n54 n58 36.92
c58 n58 0 17.15f
r59 n55 n59 112.6
c59 n59 0 6.202f
r60 n55 n60 137.9
c60 n60 0 0.5419f
r61 n58 n61 173.1
c61 n61 0 5.615f
r62 n59 n62 212.5
c62 n62 0 1.085f
r63 n59 n63 32.19
c63 n63 0 11.73f
r64 n60 n64 75.78
c64 n64 0 2.397f
r65 n60 n65 390.6
c65 n65 0 11.19f
r66 n65 n66 142
c66 n66 0 2.604f
r67 n64 n67 14.86
c67 n67 0 4.603f
r68 n63 n68 156.2
c68 n68 0 0.6442f
r69 n67 n69 12.07
c69 n69 0 3.117f
r70 n68 n70 9.474
c70 n70 0 0.9826f
r71 n70 n71 7.838
c71 n71 0 4.896f
r72 n71 n72 110.7
c72 n72 0 4.827f
r73 n68 n73 244.7
c73 n73 0 0.5251f
r74 n72 n74 89.68
c74 n74 0 1.013f
r75 n74 n75 9.318
c75 n75 0 0.8183f
r76 n71 n76 17.17
c76 n76 0 2.121f
r77 n72 n77 14.43
c77 n77 0 2.139f
r78 n73 n78 14.6
c78 n78 0 14.47f
r79 n77 n79 127.3
c79 n79 0 16.35f
r80 n79 n80 147
c80 n80 0 13.66f
r81 n78 n81 6.272
c81 n81 0 2.701f
r82 n80 n82 11.99
c82 n82 0 14.28f
r83 n81 n83 13.58
c83 n83 0 3.174f
r84 n81 n84 152.5
c84 n84 0 9.473f
r85 n80 n85 46.44
c85 n85 0 11.7f
r86 n84 n86 40.28
c86 n86 0 8.343f
r87 n85 n87 13.19
c87 n87 0 12.6f
r88 n86 n88 88.13
c88 n88 0 1.003f
r89 n86 n89 6.28
c89 n89 0 4.885f
r90 n87 n90 12.17
c90 n90 0 0.6441f
r91 n89 n91 31.15
c91 n91 0 15.62f
r92 n89 n92 28.14
c92 n92 0 7.035f
r93 n88 n93 7.618
c93 n93 0 4.995f
r94 n93 n94 20.3
c94 n94 0 0.5723f
r95 n94 n95 7.386
c95 n95 0 0.5954f
r96 n95 n96 44.87
c96 n96 0 0.8239f
r97 n96 n97 349.7
c97 n97 0 1.552f
r98 n95 n98 89.66
c98 n98 0 1.538f
r99 n97 n99 20.45
c99 n99 0 7.526f
r100 n99 n100 44.57
c100 n100 0 1.894f
r101 n96 n101 9.399
c101 n101 0 2.647f
r102 n101 n102 25.66
c102 n102 0 7.394f
r103 n99 n103 65.7
c103 n103 0 17.89f
r104 n99 n104 8.394
c104 n104 0 1.441f
r105 n101 n105 121.3
c105 n105 0 1.898f
r106 n102 n106 10.1
c106 n106 0 4.287f
r107 n106 n107 32.06
c107 n107 0 2.362f
r108 n106 n108 74.27
c108 n108 0 10.69f
r109 n104 n109 7.136
c109 n109 0 9.693f
r110 n108 n110 34.07
c110 n110 0 0.5166f
r111 n108 n111 52.18
c111 n111 0 6.733f
.end
