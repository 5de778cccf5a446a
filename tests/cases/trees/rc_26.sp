RC tree rc_26, 148 nodes, reach 148, written by tests/cases/trees/generate.py with seed 35: python3 tests/cases/trees/generate.py tests/cases/trees
vstep n0 0 1.8
rdriver n0 n1 113.8
c1 n1 0 5.469f
r2 n1 n2 332
c2 n2 0 5.026f
r3 n1 n3 264
c3 n3 0 5.427f
r4 n2 n4 21.22
c4 n4 0 0.6971f
r5 n4 n5 15.36
c5 n5 0 0.558f
r6 n2 n6 17.35
c6 n6 0 9.094f
r7 n6 n7 46.55
c7 n7 0 19.27f
r8 n5 n8 153.5
c8 n8 0 6.893f
r9 n5 n9 49.37
c9 n9 0 0.7333f
r10 n7 n10 33.53
c10 n10 0 3.273f
r11 n7 n11 8.296
c11 n11 0 8.908f
r12 n6 n12 6.073
c12 n12 0 2.44f
r13 n3 n13 242.9
c13 n13 0 4.166f
r14 n12 n14 102.8
c14 n14 0 0.5518f
r15 n12 n15 9.627
c15 n15 0 8.599f
r16 n10 n16 294.9
c16 n16 0 9.519f
r17 n15 n17 5.261
c17 n17 0 10.79f
r18 n6 n18 156.8
c18 n18 0 16.6f
r19 n11 n19 9.372
c19 n19 0 0.7899f
r20 n1 n20 34.5
c20 n20 0 1.223f
r21 n14 n21 63.07
c21 n21 0 3.852f
r22 n8 n22 14.91
c22 n22 0 0.7203f
r23 n9 n23 57.29
c23 n23 0 14.61f
r24 n6 n24 6.837
c24 n24 0 3.145f
r25 n5 n25 315.1
c25 n25 0 1.009f
r26 n11 n26 231.3
c26 n26 0 0.6195f
r27 n23 n27 159.7
c27 n27 0 3.231f
r28 n23 n28 90.2
c28 n28 0 9.717f
r29 n3 n29 111.5
c29 n29 0 0.6238f
r30 n6 n30 33.23
c30 n30 0 0.6622f
r31 n19 n31 174.4
c31 n31 0 13.64f
r32 n7 n32 12.31
c32 n32 0 4.986f
r33 n26 n33 140.2
c33 n33 0 16.32f
r34 n29 n34 147.7
c34 n34 0 9.226f
r35 n3 n35 6.142
c35 n35 0 4.42f
r36 n7 n36 100.9
c36 n36 0 0.5629f
r37 n31 n37 336
c37 n37 0 0.7507f
r38 n37 n38 16.25
c38 n38 0 1.111f
r39 n28 n39 37.13
c39 n39 0 0.5004f
r40 n9 n40 9.714
c40 n40 0 1.13f
r41 n8 n41 154.7
c41 n41 0 1.03f
r42 n6 n42 5.293
c42 n42 0 0.5676f
r43 n27 n43 6.805
c43 n43 0 9.103f
r44 n30 n44 92.63
c44 n44 0 14.33f
r45 n38 n45 197.2
c45 n45 0 13.6f
r46 n23 n46 9.421
c46 n46 0 0.5836f
r47 n29 n47 17.67
c47 n47 0 6.744f
r48 n43 n48 183.6
c48 n48 0 2.605f
r49 n29 n49 18.29
c49 n49 0 8.259f
r50 n25 n50 5.5
c50 n50 0 1.578f
r51 n43 n51 32.83
c51 n51 0 16.03f
r52 n7 n52 42.08
c52 n52 0 0.746f
r53 n32 n53 10.56
c53 n53 0 2.976f
r54 n37 n54 200.1
c54 n54 0 1.705f
r55 n45 n55 51.45
c55 n55 0 2.963f
r56 n53 n56 123.5
c56 n56 0 1.998f
r57 n13 n57 18
c57 n57 0 0.5951f
r58 n39 n58 33.86
c58 n58 0 2.794f
r59 n25 n59 70.36
c59 n59 0 6.482f
r60 n8 n60 68.35
c60 n60 0 1.878f
r61 n50 n61 77.78
c61 n61 0 13.85f
r62 n15 n62 37.14
c62 n62 0 10.12f
r63 n19 n63 109.9
c63 n63 0 0.9952f
r64 n4 n64 8.244
c64 n64 0 4.152f
r65 n6 n65 8.044
c65 n65 0 13.67f
r66 n51 n66 77.68
c66 n66 0 2.316f
r67 n1 n67 78.45
c67 n67 0 3.097f
r68 n61 n68 98.85
c68 n68 0 1.592f
r69 n22 n69 208.9
c69 n69 0 2.04f
r70 n33 n70 52.72
c70 n70 0 1.193f
r71 n12 n71 8.394
c71 n71 0 10.41f
r72 n33 n72 359
c72 n72 0 5.023f
r73 n42 n73 399
c73 n73 0 6.642f
r74 n60 n74 65.83
c74 n74 0 0.8204f
r75 n15 n75 5.214
c75 n75 0 18.18f
r76 n51 n76 272.2
c76 n76 0 2.713f
r77 n17 n77 31.87
c77 n77 0 2.532f
r78 n37 n78 13.89
c78 n78 0 13.62f
r79 n37 n79 361.6
c79 n79 0 2.469f
r80 n40 n80 14.52
c80 n80 0 0.7166f
r81 n80 n81 9.059
c81 n81 0 0.721f
r82 n66 n82 16.04
c82 n82 0 17.2f
r83 n74 n83 57.86
c83 n83 0 4.17f
r84 n59 n84 45.08
c84 n84 0 1.542f
r85 n58 n85 65.83
c85 n85 0 5.198f
r86 n16 n86 45.5
c86 n86 0 10.29f
r87 n12 n87 55.91
c87 n87 0 0.5265f
r88 n7 n88 394.6
c88 n88 0 0.8326f
r89 n39 n89 60.19
c89 n89 0 18.94f
r90 n48 n90 34.87
c90 n90 0 3.734f
r91 n30 n91 6.742
c91 n91 0 1.765f
r92 n4 n92 81
c92 n92 0 6.427f
r93 n44 n93 235.4
c93 n93 0 0.6387f
r94 n35 n94 19.14
c94 n94 0 1.637f
r95 n47 n95 20.33
c95 n95 0 15.95f
r96 n62 n96 11.23
c96 n96 0 3.011f
r97 n46 n97 48.77
c97 n97 0 17.64f
r98 n28 n98 70.92
c98 n98 0 1.348f
r99 n33 n99 99.34
c99 n99 0 0.8112f
r100 n45 n100 12.59
c100 n100 0 1.437f
r101 n28 n101 184.7
c101 n101 0 3.935f
r102 n45 n102 311.1
c102 n102 0 1.379f
r103 n83 n103 238.2
c103 n103 0 1.094f
r104 n43 n104 32.13
c104 n104 0 4.127f
r105 n30 n105 55.15
c105 n105 0 8.241f
r106 n90 n106 6.189
c106 n106 0 7.701f
r107 n79 n107 61.04
c107 n107 0 2.849f
r108 n67 n108 241.9
c108 n108 0 2.094f
r109 n39 n109 185.5
c109 n109 0 13.74f
r110 n95 n110 62.76
c110 n110 0 1.191f
r111 n90 n111 29.07
c111 n111 0 4.07f
r112 n108 n112 61.19
c112 n112 0 1.797f
r113 n85 n113 324.8
c113 n113 0 17.87f
r114 n73 n114 223.6
c114 n114 0 1.542f
r115 n54 n115 100.6
c115 n115 0 11.14f
r116 n85 n116 19.49
c116 n116 0 11.92f
r117 n73 n117 255.2
c117 n117 0 0.5284f
r118 n85 n118 24.24
c118 n118 0 1.665f
r119 n12 n119 11.5
c119 n119 0 0.783f
r120 n22 n120 342.9
c120 n120 0 16.4f
r121 n42 n121 9.252
c121 n121 0 7.229f
r122 n116 n122 9.421
c122 n122 0 16.92f
r123 n42 n123 32.25
c123 n123 0 5.47f
r124 n41 n124 121.8
c124 n124 0 1.568f
r125 n120 n125 120.4
c125 n125 0 3.128f
r126 n38 n126 209.2
c126 n126 0 0.9599f
r127 n2 n127 9.395
c127 n127 0 5.032f
r128 n96 n128 9.823
c128 n128 0 1.08f
r129 n3 n129 137.1
c129 n129 0 2.145f
r130 n30 n130 30.81
c130 n130 0 4.546f
r131 n16 n131 5.127
c131 n131 0 6.215f
r132 n56 n132 340.1
c132 n132 0 18.61f
r133 n86 n133 14.04
c133 n133 0 1.607f
r134 n59 n134 51.34
c134 n134 0 3.043f
r135 n13 n135 73.81
c135 n135 0 1.041f
r136 n30 n136 310.9
c136 n136 0 14.25f
r137 n104 n137 7.266
c137 n137 0 13.96f
r138 n51 n138 139.5
c138 n138 0 6.994f
r139 n117 n139 175.2
c139 n139 0 1.421f
r140 n121 n140 16.33
c140 n140 0 5.465f
r141 n41 n141 356.1
c141 n141 0 11.56f
r142 n118 n142 28.03
c142 n142 0 0.71f
r143 n93 n143 329.2
c143 n143 0 0.8073f
r144 n93 n144 32.97
c144 n144 0 9.42f
r145 n93 n145 19.96
c145 n145 0 4.716f
r146 n15 n146 86.82
c146 n146 0 10.32f
r147 n125 n147 47.9
c147 n147 0 0.9356f
r148 n141 n148 26.18
c148 n148 0 2.618f
.end
