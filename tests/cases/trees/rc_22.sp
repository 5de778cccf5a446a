RC tree rc_22, 160 nodes, reach 1, written by tests/cases/trees/generate.py with seed 35: python3 tests/cases/trees/generate.py tests/cases/trees
vstep n0 0 1.8
rdriver n0 n1 37.8
c1 n1 0 3.617f
r2 n1 n2 45.9
c2 n2 0 2.579f
r3 n2 n3 12.03
c3 n3 0 0.6193f
r4 n3 n4 6.076
c4 n4 0 2.76f
r5 n4 n5 246.4
c5 n5 0 1.699f
r6 n5 n6 257.8
c6 n6 0 4.051f
r7 n6 n7 6.901
c7 n7 0 16.74f
r8 n7 n8 102.2
c8 n8 0 1.535f
r9 n8 n9 169.8
c9 n9 0 1.763f
r10 n9 n10 335.3
c10 n10 0 1.589f
r11 n10 n11 217.8
c11 n11 0 1.586f
r12 n11 n12 111.5
c12 n12 0 1.007f
r13 n12 n13 5.071
c13 n13 0 3.651f
r14 n13 n14 78.51
c14 n14 0 16.48f
r15 n14 n15 12.44
c15 n15 0 0.521f
r16 n15 n16 50.04
c16 n16 0 1.051f
r17 n16 n17 5.441
c17 n17 0 3.783f
r18 n17 n18 41.25
c18 n18 0 2.048f
r19 n18 n19 22.17
c19 n19 0 0.5571f
r20 n19 n20 159.1
c20 n20 0 12.49f
r21 n20 n21 7.822
c21 n21 0 1.09f
r22 n21 n22 77.81
c22 n22 0 18.04f
r23 n22 n23 273.3
c23 n23 0 7.561f
r24 n23 n24 5.698
c24 n24 0 1.008f
r25 n24 n25 104
c25 n25 0 4.903f
r26 n25 n26 16.65
c26 n26 0 0.5706f
r27 n26 n27 7.227
c27 n27 0 17.51f
r28 n27 n28 101.5
c28 n28 0 10.28f
r29 n28 n29 9.809
c29 n29 0 10.09f
r30 n29 n30 119
c30 n30 0 9.667f
r31 n30 n31 201.9
c31 n31 0 1.209f
r32 n31 n32 81.48
c32 n32 0 6.159f
r33 n32 n33 267.7
c33 n33 0 17.69f
r34 n33 n34 295
c34 n34 0 1.056f
r35 n34 n35 28.38
c35 n35 0 0.8946f
r36 n35 n36 87.9
c36 n36 0 1.313f
r37 n36 n37 8.992
c37 n37 0 2.206f
r38 n37 n38 95.74
c38 n38 0 2.872f
r39 n38 n39 13.62
c39 n39 0 1.724f
r40 n39 n40 36.15
c40 n40 0 12.27f
r41 n40 n41 168.8
c41 n41 0 1.407f
r42 n41 n42 343.5
c42 n42 0 9.291f
r43 n42 n43 8.457
c43 n43 0 2.248f
r44 n43 n44 18.77
c44 n44 0 3.268f
r45 n44 n45 48.1
c45 n45 0 2.363f
r46 n45 n46 5.219
c46 n46 0 2.006f
r47 n46 n47 10.35
c47 n47 0 6.864f
r48 n47 n48 14.92
c48 n48 0 3.855f
r49 n48 n49 28.76
c49 n49 0 11.74f
r50 n49 n50 13.5
c50 n50 0 5.277f
r51 n50 n51 54.75
c51 n51 0 7.118f
r52 n51 n52 37.4
c52 n52 0 3.084f
r53 n52 n53 91.14
c53 n53 0 19.12f
r54 n53 n54 211.3
c54 n54 0 10.53f
r55 n54 n55 10.39
c55 n55 0 1.406f
r56 n55 n56 205.5
c56 n56 0 4.319f
r57 n56 n57 74.99
c57 n57 0 0.5632f
r58 n57 n58 93.25
c58 n58 0 19.82f
r59 n58 n59 43.22
c59 n59 0 1.517f
r60 n59 n60 240.9
c60 n60 0 0.7719f
r61 n60 n61 14.51
c61 n61 0 0.6252f
r62 n61 n62 125.5
c62 n62 0 18.2f
r63 n62 n63 351.3
c63 n63 0 0.949f
r64 n63 n64 80.27
c64 n64 0 1.214f
r65 n64 n65 85.46
c65 n65 0 2.169f
r66 n65 n66 7.452
c66 n66 0 6.267f
r67 n66 n67 159.6
c67 n67 0 8.872f
r68 n67 n68 20.36
c68 n68 0 3.269f
r69 n68 n69 19.68
c69 n69 0 16.3f
r70 n69 n70 206.4
c70 n70 0 7.009f
r71 n70 n71 145.6
c71 n71 0 1.367f
r72 n71 n72 58.83
c72 n72 0 13.25f
r73 n72 n73 333.3
c73 n73 0 5.467f
r74 n73 n74 387
c74 n74 0 0.5147f
r75 n74 n75 16.45
c75 n75 0 13.9f
r76 n75 n76 104
c76 n76 0 14.76f
r77 n76 n77 22.27
c77 n77 0 13.31f
r78 n77 n78 6.045
c78 n78 0 9.252f
r79 n78 n79 81.29
c79 n79 0 5.963f
r80 n79 n80 263
c80 n80 0 6.129f
r81 n80 n81 9.242
c81 n81 0 3.523f
r82 n81 n82 153.2
c82 n82 0 3.252f
r83 n82 n83 21.1
c83 n83 0 11.89f
r84 n83 n84 36.85
c84 n84 0 1.081f
r85 n84 n85 42.7
c85 n85 0 4.979f
r86 n85 n86 141.5
c86 n86 0 4.175f
r87 n86 n87 30.99
c87 n87 0 13.33f
r88 n87 n88 10.42
c88 n88 0 3.555f
r89 n88 n89 143.7
c89 n89 0 17.47f
r90 n89 n90 126.6
c90 n90 0 5.824f
r91 n90 n91 52.98
c91 n91 0 2.983f
r92 n91 n92 90.59
c92 n92 0 5.007f
r93 n92 n93 301.6
c93 n93 0 6.923f
r94 n93 n94 378.8
c94 n94 0 1.459f
r95 n94 n95 190.6
c95 n95 0 8.491f
r96 n95 n96 17.01
c96 n96 0 9.41f
r97 n96 n97 196.3
c97 n97 0 0.5218f
r98 n97 n98 58.82
c98 n98 0 1.592f
r99 n98 n99 170.4
c99 n99 0 2.03f
r100 n99 n100 19.49
c100 n100 0 0.5571f
r101 n100 n101 118.9
c101 n101 0 0.5231f
r102 n101 n102 13.58
c102 n102 0 0.513f
r103 n102 n103 12.2
c103 n103 0 4.172f
r104 n103 n104 9.586
c104 n104 0 1.042f
r105 n104 n105 49.69
c105 n105 0 3.213f
r106 n105 n106 99.71
c106 n106 0 2.976f
r107 n106 n107 251.6
c107 n107 0 3.579f
r108 n107 n108 18.14
c108 n108 0 0.7424f
r109 n108 n109 50.45
c109 n109 0 2.661f
r110 n109 n110 10.98
c110 n110 0 4.459f
r111 n110 n111 21.35
c111 n111 0 1.049f
r112 n111 n112 5.595
c112 n112 0 1.004f
r113 n112 n113 378.5
c113 n113 0 0.7307f
r114 n113 n114 308
c114 n114 0 0.6994f
r115 n114 n115 6.217
c115 n115 0 1.529f
r116 n115 n116 48.58
c116 n116 0 0.5645f
r117 n116 n117 14.05
c117 n117 0 5.797f
r118 n117 n118 27.36
c118 n118 0 0.6541f
r119 n118 n119 78.33
c119 n119 0 18.14f
r120 n119 n120 9.945
c120 n120 0 17.11f
r121 n120 n121 51.84
c121 n121 0 3.038f
r122 n121 n122 72.58
c122 n122 0 10.92f
r123 n122 n123 6.098
c123 n123 0 2.735f
r124 n123 n124 120.1
c124 n124 0 0.8509f
r125 n124 n125 169.2
c125 n125 0 2.29f
r126 n125 n126 26.79
c126 n126 0 1.613f
r127 n126 n127 84.97
c127 n127 0 5.006f
r128 n127 n128 239.5
c128 n128 0 11.94f
r129 n128 n129 78.65
c129 n129 0 2.176f
r130 n129 n130 124.2
c130 n130 0 0.6448f
r131 n130 n131 6.081
c131 n131 0 0.7047f
r132 n131 n132 182
c132 n132 0 0.6793f
r133 n132 n133 51.35
c133 n133 0 13.56f
r134 n133 n134 387.4
c134 n134 0 1.598f
r135 n134 n135 130.7
c135 n135 0 5.382f
r136 n135 n136 13.59
c136 n136 0 0.5345f
r137 n136 n137 77.17
c137 n137 0 0.8554f
r138 n137 n138 19.39
c138 n138 0 2.576f
r139 n138 n139 21.9
c139 n139 0 5.779f
r140 n139 n140 33.21
c140 n140 0 6.212f
r141 n140 n141 99.29
c141 n141 0 8.584f
r142 n141 n142 27.05
c142 n142 0 1.241f
r143 n142 n143 89.25
c143 n143 0 3.405f
r144 n143 n144 18.53
c144 n144 0 2.898f
r145 n144 n145 20.06
c145 n145 0 1.08f
r146 n145 n146 5.616
c146 n146 0 0.6674f
r147 n146 n147 57.78
c147 n147 0 12.43f
r148 n147 n148 21.64
c148 n148 0 2.54f
r149 n148 n149 43.65
c149 n149 0 1.684f
r150 n149 n150 10.27
c150 n150 0 3.238f
r151 n150 n151 81.2
c151 n151 0 0.5843f
r152 n151 n152 61.79
c152 n152 0 0.629f
r153 n152 n153 19.79
c153 n153 0 7.202f
r154 n153 n154 230.8
c154 n154 0 1.852f
r155 n154 n155 309.1
c155 n155 0 5.798f
r156 n155 n156 169.2
c156 n156 0 1.548f
r157 n156 n157 77.66
c157 n157 0 17.25f
r158 n157 n158 6.457
c158 n158 0 0.5815f
r159 n158 n159 33.53
c159 n159 0 1.151f
r160 n159 n160 17.93
c160 n160 0 3.346f
.end
