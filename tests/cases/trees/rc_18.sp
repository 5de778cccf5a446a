RC tree rc_18, 121 nodes, reach 10, written by tests/cases/trees/generate.py with seed 35: python3 tests/cases/trees/generate.py tests/cases/trees
vstep n0 0 1.8
rdriver n0 n1 1265
c1 n1 0 11.55f
r2 n1 n2 90.82
c2 n2 0 1.206f
r3 n1 n3 21.95
c3 n3 0 0.772f
r4 n2 n4 17.6
c4 n4 0 1.297f
r5 n1 n5 11.29
c5 n5 0 2.168f
r6 n3 n6 14.38
c6 n6 0 19.42f
r7 n1 n7 5.922
c7 n7 0 5.78f
r8 n5 n8 102.6
c8 n8 0 2.226f
r9 n6 n9 367.4
c9 n9 0 2.703f
r10 n5 n10 48.58
c10 n10 0 1.538f
r11 n4 n11 146.6
c11 n11 0 6.051f
r12 n7 n12 117.7
c12 n12 0 13.66f
r13 n12 n13 26.24
c13 n13 0 4.513f
r14 n13 n14 85.23
c14 n14 0 2.252f
r15 n10 n15 64.01
c15 n15 0 1.936f
r16 n10 n16 184.3
c16 n16 0 1.945f
r17 n11 n17 78.83
c17 n17 0 8.486f
r18 n9 n18 293
c18 n18 0 0.8805f
r19 n9 n19 254.8
c19 n19 0 6.079f
r20 n13 n20 6.06
c20 n20 0 0.5873f
r21 n12 n21 12.36
c21 n21 0 1.054f
r22 n17 n22 19.15
c22 n22 0 0.75f
r23 n14 n23 5.266
c23 n23 0 14.05f
r24 n17 n24 41.19
c24 n24 0 1.412f
r25 n24 n25 18.66
c25 n25 0 0.6764f
r26 n19 n26 13.08
c26 n26 0 13.59f
r27 n22 n27 21.1
c27 n27 0 7.82f
r28 n25 n28 127.3
c28 n28 0 3.852f
r29 n20 n29 247.6
c29 n29 0 13.51f
r30 n23 n30 87.87
c30 n30 0 5.399f
r31 n23 n31 131.4
c31 n31 0 3.019f
r32 n23 n32 77.77
c32 n32 0 1.045f
r33 n31 n33 23.05
c33 n33 0 0.9241f
r34 n25 n34 375.5
c34 n34 0 2.565f
r35 n25 n35 42.62
c35 n35 0 0.5037f
r36 n26 n36 12.13
c36 n36 0 2.256f
r37 n30 n37 9.415
c37 n37 0 1.359f
r38 n32 n38 201
c38 n38 0 5.8f
r39 n35 n39 86.21
c39 n39 0 6.898f
r40 n38 n40 24.08
c40 n40 0 7.231f
r41 n31 n41 169.9
c41 n41 0 7.423f
r42 n34 n42 390.2
c42 n42 0 7.831f
r43 n41 n43 77.83
c43 n43 0 6.952f
r44 n36 n44 24.64
c44 n44 0 6.814f
r45 n42 n45 62.88
c45 n45 0 4.463f
r46 n37 n46 189.2
c46 n46 0 1.89f
r47 n42 n47 41.06
c47 n47 0 1.685f
r48 n39 n48 29.57
c48 n48 0 9.727f
r49 n39 n49 234.9
c49 n49 0 12.18f
r50 n44 n50 120.1
c50 n50 0 1.361f
r51 n41 n51 58.54
c51 n51 0 19.91f
r52 n46 n52 260.4
c52 n52 0 4.115f
r53 n50 n53 326.1
c53 n53 0 3.854f
r54 n47 n54 8.267
c54 n54 0 2.173f
r55 n49 n55 120.5
c55 n55 0 1.798f
r56 n49 n56 75.06
c56 n56 0 2.395f
r57 n48 n57 85.58
c57 n57 0 4.936f
r58 n50 n58 122.5
c58 n58 0 2.275f
r59 n53 n59 115.4
c59 n59 0 2.334f
r60 n54 n60 6.804
c60 n60 0 0.761f
r61 n58 n61 10.58
c61 n61 0 9.217f
r62 n60 n62 72.49
c62 n62 0 3.429f
r63 n55 n63 21.31
c63 n63 0 2.814f
r64 n60 n64 14.93
c64 n64 0 10.29f
r65 n58 n65 11.44
c65 n65 0 4.753f
r66 n61 n66 5.439
c66 n66 0 0.5617f
r67 n63 n67 257.8
c67 n67 0 9.383f
r68 n65 n68 11.43
c68 n68 0 8.824f
r69 n60 n69 9.406
c69 n69 0 10.49f
r70 n60 n70 159.8
c70 n70 0 8.317f
r71 n62 n71 73.13
c71 n71 0 3.772f
r72 n63 n72 126.6
c72 n72 0 0.6584f
r73 n72 n73 249.1
c73 n73 0 10.4f
r74 n69 n74 182.5
c74 n74 0 2.932f
r75 n73 n75 41.64
c75 n75 0 0.7325f
r76 n71 n76 110.2
c76 n76 0 1.656f
r77 n71 n77 11.05
c77 n77 0 5.812f
r78 n71 n78 89.57
c78 n78 0 6.278f
r79 n69 n79 5.329
c79 n79 0 18.8f
r80 n78 n80 214.8
c80 n80 0 0.552f
r81 n74 n81 272.7
c81 n81 0 0.9115f
r82 n76 n82 289.7
c82 n82 0 2.612f
r83 n75 n83 69.71
c83 n83 0 1.721f
r84 n74 n84 305.2
c84 n84 0 7.488f
r85 n77 n85 113.8
c85 n85 0 1.345f
r86 n84 n86 57.54
c86 n86 0 0.7322f
r87 n84 n87 297.1
c87 n87 0 0.6883f
r88 n83 n88 54.66
c88 n88 0 1.588f
r89 n79 n89 164.8
c89 n89 0 16.55f
r90 n81 n90 76.94
c90 n90 0 14.23f
r91 n86 n91 17.77
c91 n91 0 0.8675f
r92 n91 n92 19.15
c92 n92 0 10.12f
r93 n92 n93 227
c93 n93 0 2.006f
r94 n85 n94 106.3
c94 n94 0 1.983f
r95 n86 n95 14.64
c95 n95 0 0.563f
r96 n86 n96 6.733
c96 n96 0 0.7631f
r97 n92 n97 9.1
c97 n97 0 19.46f
r98 n97 n98 106.2
c98 n98 0 2.692f
r99 n94 n99 172.8
c99 n99 0 0.8386f
r100 n91 n100 17.76
c100 n100 0 12.37f
r101 n93 n101 15.53
c101 n101 0 4.596f
r102 n101 n102 5.023
c102 n102 0 17.62f
r103 n96 n103 45.22
c103 n103 0 19.72f
r104 n95 n104 6.179
c104 n104 0 5.329f
r105 n103 n105 26.52
c105 n105 0 1.806f
r106 n102 n106 7.666
c106 n106 0 12.41f
r107 n105 n107 120.5
c107 n107 0 2.834f
r108 n107 n108 76.01
c108 n108 0 1.73f
r109 n99 n109 225
c109 n109 0 0.5137f
r110 n104 n110 165.5
c110 n110 0 14f
r111 n106 n111 5.294
c111 n111 0 4.313f
r112 n107 n112 391.8
c112 n112 0 6.392f
r113 n105 n113 11.58
c113 n113 0 1.646f
r114 n111 n114 159
c114 n114 0 3.171f
r115 n111 n115 6.63
c115 n115 0 3.452f
r116 n113 n116 42.33
c116 n116 0 1.052f
r117 n111 n117 26.45
c117 n117 0 1.192f
r118 n110 n118 6.337
c118 n118 0 10.8f
r119 n110 n119 14.39
c119 n119 0 1.811f
r120 n117 n120 195.8
c120 n120 0 7.09f
r121 n120 n121 76.38
c121 n121 0 7.124f
.end
