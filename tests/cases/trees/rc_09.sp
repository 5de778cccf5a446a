RC tree rc_09, 121 nodes, reach 10, written by tests/cases/trees/generate.py with seed 35: python3 tests/cases/trees/generate.py tests/cases/trees
vstep n0 0 1.8
rdriver n0 n1 726.2
c1 n1 0 1.955f
r2 n1 n2 149.7
c2 n2 0 7.368f
r3 n2 n3 75.77
c3 n3 0 0.5835f
r4 n3 n4 48.36
c4 n4 0 1.016f
r5 n2 n5 8.679
c5 n5 0 13.25f
r6 n2 n6 5.501
c6 n6 0 1.427f
r7 n6 n7 113.8
c7 n7 0 8.647f
r8 n2 n8 5.364
c8 n8 0 0.5734f
r9 n5 n9 146.9
c9 n9 0 1.456f
r10 n4 n10 137.2
c10 n10 0 13.83f
r11 n2 n11 6.27
c11 n11 0 2.863f
r12 n6 n12 23.07
c12 n12 0 3.014f
r13 n3 n13 6.21
c13 n13 0 1.932f
r14 n11 n14 114.7
c14 n14 0 0.9846f
r15 n10 n15 266.6
c15 n15 0 1.287f
r16 n11 n16 16.66
c16 n16 0 12.95f
r17 n7 n17 131.1
c17 n17 0 7.944f
r18 n11 n18 31.29
c18 n18 0 7.352f
r19 n13 n19 25.33
c19 n19 0 6.634f
r20 n18 n20 164.2
c20 n20 0 11f
r21 n15 n21 27.57
c21 n21 0 14.47f
r22 n17 n22 10.73
c22 n22 0 10.01f
r23 n20 n23 15.99
c23 n23 0 1.111f
r24 n18 n24 61.97
c24 n24 0 19.88f
r25 n18 n25 132.3
c25 n25 0 8.134f
r26 n17 n26 20.51
c26 n26 0 1.691f
r27 n17 n27 75.21
c27 n27 0 0.53f
r28 n27 n28 20.53
c28 n28 0 4.436f
r29 n27 n29 28.65
c29 n29 0 0.5367f
r30 n23 n30 21.96
c30 n30 0 0.5249f
r31 n28 n31 12.22
c31 n31 0 1.186f
r32 n29 n32 98.53
c32 n32 0 2.602f
r33 n32 n33 76.89
c33 n33 0 2.975f
r34 n33 n34 26.74
c34 n34 0 0.8061f
r35 n32 n35 102.4
c35 n35 0 0.634f
r36 n32 n36 133
c36 n36 0 1.953f
r37 n27 n37 9.395
c37 n37 0 0.9593f
r38 n34 n38 29.47
c38 n38 0 5.835f
r39 n29 n39 120.4
c39 n39 0 2.22f
r40 n39 n40 327.8
c40 n40 0 13.75f
r41 n36 n41 22.11
c41 n41 0 1.213f
r42 n35 n42 21.22
c42 n42 0 0.9949f
r43 n37 n43 6.814
c43 n43 0 0.682f
r44 n41 n44 236.8
c44 n44 0 9.967f
r45 n38 n45 23.02
c45 n45 0 1.192f
r46 n37 n46 355.7
c46 n46 0 6.784f
r47 n43 n47 7.141
c47 n47 0 1.985f
r48 n38 n48 5.333
c48 n48 0 8.42f
r49 n44 n49 7.118
c49 n49 0 1.024f
r50 n40 n50 35.37
c50 n50 0 8.498f
r51 n46 n51 75.84
c51 n51 0 5.265f
r52 n44 n52 9.357
c52 n52 0 7.139f
r53 n47 n53 27.88
c53 n53 0 2.435f
r54 n46 n54 69.35
c54 n54 0 2.187f
r55 n47 n55 292.8
c55 n55 0 9.627f
r56 n48 n56 12.93
c56 n56 0 10.82f
r57 n52 n57 35.35
c57 n57 0 0.858f
r58 n54 n58 99.15
c58 n58 0 7.16f
r59 n54 n59 55.06
c59 n59 0 1.942f
r60 n54 n60 19.49
c60 n60 0 11.36f
r61 n60 n61 52.39
c61 n61 0 7.371f
r62 n59 n62 25.88
c62 n62 0 0.9183f
r63 n53 n63 29.63
c63 n63 0 10.56f
r64 n58 n64 6.987
c64 n64 0 1.071f
r65 n59 n65 66.96
c65 n65 0 4.062f
r66 n60 n66 7.015
c66 n66 0 7.366f
r67 n64 n67 8.025
c67 n67 0 4.437f
r68 n58 n68 300.9
c68 n68 0 8.488f
r69 n63 n69 316
c69 n69 0 1.223f
r70 n65 n70 36.6
c70 n70 0 1.506f
r71 n69 n71 5.739
c71 n71 0 17.63f
r72 n62 n72 8.406
c72 n72 0 1.41f
r73 n71 n73 70.88
c73 n73 0 4.645f
r74 n65 n74 211.7
c74 n74 0 3.934f
r75 n69 n75 7.662
c75 n75 0 1.579f
r76 n69 n76 5.048
c76 n76 0 0.6932f
r77 n71 n77 5.195
c77 n77 0 0.9146f
r78 n77 n78 11.15
c78 n78 0 0.5211f
r79 n70 n79 24.13
c79 n79 0 1.374f
r80 n75 n80 268.7
c80 n80 0 1.663f
r81 n78 n81 272.3
c81 n81 0 1.248f
r82 n79 n82 338.5
c82 n82 0 0.5447f
r83 n75 n83 29.64
c83 n83 0 8.287f
r84 n77 n84 184.8
c84 n84 0 1.107f
r85 n84 n85 114.9
c85 n85 0 4.686f
r86 n81 n86 21.55
c86 n86 0 1.091f
r87 n79 n87 12.38
c87 n87 0 0.6477f
r88 n86 n88 11.56
c88 n88 0 2.59f
r89 n79 n89 217.1
c89 n89 0 12.16f
r90 n87 n90 7.192
c90 n90 0 5.319f
r91 n88 n91 46.3
c91 n91 0 8.642f
r92 n85 n92 15.23
c92 n92 0 0.7926f
r93 n86 n93 177.6
c93 n93 0 12.57f
r94 n93 n94 23.9
c94 n94 0 1.457f
r95 n90 n95 19.72
c95 n95 0 0.5046f
r96 n94 n96 8.309
c96 n96 0 1.018f
r97 n91 n97 18.7
c97 n97 0 1.297f
r98 n94 n98 96.15
c98 n98 0 9.435f
r99 n91 n99 21.5
c99 n99 0 15.43f
r100 n94 n100 12.91
c100 n100 0 0.9283f
r101 n95 n101 108.2
c101 n101 0 7.933f
r102 n100 n102 56.57
c102 n102 0 0.6404f
r103 n96 n103 221.7
c103 n103 0 7.38f
r104 n98 n104 22.36
c104 n104 0 1.124f
r105 n101 n105 31.71
c105 n105 0 0.8542f
r106 n97 n106 208.5
c106 n106 0 1.042f
r107 n99 n107 7.339
c107 n107 0 5.493f
r108 n103 n108 12.24
c108 n108 0 2.87f
r109 n100 n109 269.7
c109 n109 0 7.855f
r110 n101 n110 301.3
c110 n110 0 9.189f
r111 n101 n111 140.1
c111 n111 0 0.5132f
r112 n111 n112 15.47
c112 n112 0 7.105f
r113 n103 n113 5.896
c113 n113 0 0.7956f
r114 n108 n114 10.19
c114 n114 0 1.592f
r115 n110 n115 5.037
c115 n115 0 2.99f
r116 n114 n116 123.1
c116 n116 0 17.82f
r117 n116 n117 260.6
c117 n117 0 6.294f
r118 n114 n118 168
c118 n118 0 0.9622f
r119 n115 n119 37.26
c119 n119 0 1.868f
r120 n116 n120 11.65
c120 n120 0 3.716f
r121 n112 n121 79.95
c121 n121 0 18.06f
.end
