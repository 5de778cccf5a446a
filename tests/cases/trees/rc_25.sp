RC tree rc_25, 110 nodes, reach 3, written by tests/cases/trees/generate.py with seed 35: python3 tests/cases/trees/generate.py tests/cases/trees
vstep n0 0 1.8
rdriver n0 n1 200.2
c1 n1 0 1.718f
r2 n1 n2 149.1
c2 n2 0 2.614f
r3 n2 n3 57.66
c3 n3 0 8.827f
r4 n2 n4 68.7
c4 n4 0 3.626f
r5 n3 n5 117.2
c5 n5 0 4.111f
r6 n3 n6 13.91
c6 n6 0 2.956f
r7 n6 n7 6.74
c7 n7 0 4.4f
r8 n7 n8 313.5
c8 n8 0 0.8683f
r9 n6 n9 65.3
c9 n9 0 0.5636f
r10 n7 n10 44.37
c10 n10 0 4.228f
r11 n9 n11 28.84
c11 n11 0 19.02f
r12 n9 n12 83.53
c12 n12 0 10.67f
r13 n10 n13 18.79
c13 n13 0 1.748f
r14 n13 n14 44.42
c14 n14 0 0.8152f
r15 n12 n15 19.03
c15 n15 0 0.7621f
r16 n15 n16 79.07
c16 n16 0 1.549f
r17 n14 n17 10.63
c17 n17 0 12.63f
r18 n17 n18 30.25
c18 n18 0 11.41f
r19 n18 n19 120.6
c19 n19 0 0.7851f
r20 n17 n20 100.9
c20 n20 0 2.605f
r21 n20 n21 42.19
c21 n21 0 1.434f
r22 n21 n22 267.3
c22 n22 0 0.5147f
r23 n20 n23 8.059
c23 n23 0 4.905f
r24 n22 n24 9.427
c24 n24 0 1.243f
r25 n22 n25 5.394
c25 n25 0 1.002f
r26 n25 n26 12.38
c26 n26 0 2.351f
r27 n25 n27 57.04
c27 n27 0 1.838f
r28 n27 n28 6.477
c28 n28 0 4.383f
r29 n28 n29 33.02
c29 n29 0 12.63f
r30 n27 n30 41.6
c30 n30 0 12.89f
r31 n29 n31 14.69
c31 n31 0 0.8671f
r32 n29 n32 30.49
c32 n32 0 1.639f
r33 n30 n33 87.74
c33 n33 0 2.196f
r34 n33 n34 26.13
c34 n34 0 13.47f
r35 n33 n35 46.87
c35 n35 0 4.141f
r36 n35 n36 8.159
c36 n36 0 3.219f
r37 n36 n37 45.27
c37 n37 0 18f
r38 n37 n38 21.52
c38 n38 0 1.88f
r39 n36 n39 7.423
c39 n39 0 2.554f
r40 n39 n40 75.95
c40 n40 0 16.76f
r41 n40 n41 79.72
c41 n41 0 17.57f
r42 n39 n42 5.521
c42 n42 0 10.91f
r43 n42 n43 215
c43 n43 0 9.837f
r44 n42 n44 10.09
c44 n44 0 15.82f
r45 n42 n45 150.4
c45 n45 0 13.53f
r46 n43 n46 11.92
c46 n46 0 0.7952f
r47 n45 n47 51.14
c47 n47 0 1.52f
r48 n46 n48 237.8
c48 n48 0 14.86f
r49 n47 n49 7.947
c49 n49 0 5.937f
r50 n49 n50 70.53
c50 n50 0 0.7548f
r51 n48 n51 43.21
c51 n51 0 0.683f
r52 n49 n52 25.98
c52 n52 0 2.59f
r53 n52 n53 219.5
c53 n53 0 8.332f
r54 n53 n54 394.2
c54 n54 0 9.903f
r55 n52 n55 61.13
c55 n55 0 4.34f
r56 n54 n56 13.65
c56 n56 0 14.77f
r57 n55 n57 29.71
c57 n57 0 3.978f
r58 n56 n58 6.754
c58 n58 0 1.852f
r59 n57 n59 56.39
c59 n59 0 2.124f
r60 n59 n60 46.24
c60 n60 0 6.913f
r61 n60 n61 6.82
c61 n61 0 15.04f
r62 n60 n62 7.625
c62 n62 0 3.779f
r63 n61 n63 64.88
c63 n63 0 6.824f
r64 n63 n64 5.388
c64 n64 0 1.374f
r65 n63 n65 128.3
c65 n65 0 4.771f
r66 n65 n66 248.3
c66 n66 0 4.342f
r67 n65 n67 15.02
c67 n67 0 1.046f
r68 n65 n68 17.89
c68 n68 0 0.9132f
r69 n67 n69 73.3
c69 n69 0 6.036f
r70 n68 n70 11.97
c70 n70 0 15.33f
r71 n68 n71 8.179
c71 n71 0 4.736f
r72 n69 n72 130.7
c72 n72 0 0.5931f
r73 n71 n73 23.69
c73 n73 0 3.065f
r74 n72 n74 5.447
c74 n74 0 1.082f
r75 n74 n75 27.16
c75 n75 0 3.578f
r76 n74 n76 36.75
c76 n76 0 0.6447f
r77 n75 n77 170.5
c77 n77 0 5.488f
r78 n75 n78 47.69
c78 n78 0 0.7329f
r79 n76 n79 121.1
c79 n79 0 18.81f
r80 n79 n80 229.9
c80 n80 0 9.535f
r81 n78 n81 260.6
c81 n81 0 3.432f
r82 n79 n82 22.9
c82 n82 0 0.7239f
r83 n80 n83 45.67
c83 n83 0 0.5953f
r84 n81 n84 12.39
c84 n84 0 5.302f
r85 n83 n85 51.08
c85 n85 0 1.95f
r86 n85 n86 398
c86 n86 0 18.37f
r87 n84 n87 49.28
c87 n87 0 14.51f
r88 n85 n88 94.55
c88 n88 0 4.363f
r89 n88 n89 7.32
c89 n89 0 0.5264f
r90 n87 n90 41.77
c90 n90 0 17.8f
r91 n90 n91 46.32
c91 n91 0 1.362f
r92 n90 n92 24.09
c92 n92 0 1.677f
r93 n90 n93 13.27
c93 n93 0 2.64f
r94 n93 n94 10.55
c94 n94 0 5.066f
r95 n92 n95 158.1
c95 n95 0 0.5554f
r96 n95 n96 16.79
c96 n96 0 3.449f
r97 n94 n97 20
c97 n97 0 1.044f
r98 n96 n98 42.55
c98 n98 0 6.84f
r99 n96 n99 7.645
c99 n99 0 0.9632f
r100 n97 n100 7.405
c100 n100 0 18.28f
r101 n98 n101 11.27
c101 n101 0 0.5077f
r102 n99 n102 5.484
c102 n102 0 0.9062f
r103 n102 n103 8.282
c103 n103 0 0.9036f
r104 n103 n104 123.4
c104 n104 0 1.209f
r105 n102 n105 21.34
c105 n105 0 4.983f
r106 n105 n106 376.5
c106 n106 0 0.6238f
r107 n105 n107 28.9
c107 n107 0 9.727f
r108 n106 n108 10.02
c108 n108 0 0.8421f
r109 n107 n109 25.34
c109 n109 0 2.135f
r110 n108 n110 57.91
c110 n110 0 7.804f
.end
