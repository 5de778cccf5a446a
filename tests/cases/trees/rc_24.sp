RC tree rc_24, 176 nodes, reach 3, written by tests/cases/trees/generate.py with seed 35: python3 tests/cases/trees/generate.py tests/cases/trees
vstep n0 0 1.8
rdriver n0 n1 27.95
c1 n1 0 1.29f
r2 n1 n2 201.6
c2 n2 0 6.086f
r3 n1 n3 153.9
c3 n3 0 0.716f
r4 n3 n4 31.63
c4 n4 0 1.243f
r5 n2 n5 10.54
c5 n5 0 2.486f
r6 n5 n6 26.68
c6 n6 0 0.6542f
r7 n5 n7 102.2
c7 n7 0 1.116f
r8 n5 n8 64.78
c8 n8 0 10.37f
r9 n8 n9 94.22
c9 n9 0 1.011f
r10 n8 n10 120.1
c10 n10 0 11.72f
r11 n10 n11 17.43
c11 n11 0 2.437f
r12 n11 n12 7.655
c12 n12 0 5.798f
r13 n10 n13 14.36
c13 n13 0 0.8393f
r14 n12 n14 8.496
c14 n14 0 4.58f
r15 n12 n15 50.33
c15 n15 0 1.433f
r16 n14 n16 73.32
c16 n16 0 3.682f
r17 n15 n17 286.6
c17 n17 0 4.027f
r18 n17 n18 48.15
c18 n18 0 5.299f
r19 n17 n19 12.26
c19 n19 0 1.156f
r20 n17 n20 13.82
c20 n20 0 2.758f
r21 n19 n21 43.2
c21 n21 0 14.33f
r22 n19 n22 283.7
c22 n22 0 3.481f
r23 n21 n23 48.23
c23 n23 0 12.8f
r24 n23 n24 209.3
c24 n24 0 2.555f
r25 n23 n25 15.29
c25 n25 0 10.43f
r26 n23 n26 8.33
c26 n26 0 0.7621f
r27 n24 n27 29.64
c27 n27 0 1.966f
r28 n26 n28 88.09
c28 n28 0 1.557f
r29 n27 n29 238.7
c29 n29 0 11.25f
r30 n29 n30 8.292
c30 n30 0 1.123f
r31 n29 n31 6.353
c31 n31 0 1.687f
r32 n30 n32 51.91
c32 n32 0 4.344f
r33 n30 n33 23.37
c33 n33 0 1.133f
r34 n31 n34 10.24
c34 n34 0 4.119f
r35 n34 n35 16.81
c35 n35 0 1.348f
r36 n35 n36 40.32
c36 n36 0 4.918f
r37 n35 n37 306.8
c37 n37 0 0.6656f
r38 n36 n38 181.7
c38 n38 0 4.773f
r39 n36 n39 26.25
c39 n39 0 6.628f
r40 n37 n40 163.4
c40 n40 0 14.39f
r41 n38 n41 201.8
c41 n41 0 0.8964f
r42 n40 n42 113
c42 n42 0 15.52f
r43 n42 n43 18.71
c43 n43 0 1.12f
r44 n43 n44 173.9
c44 n44 0 10.2f
r45 n42 n45 163.3
c45 n45 0 5.047f
r46 n44 n46 9.832
c46 n46 0 1.646f
r47 n46 n47 61.55
c47 n47 0 7.892f
r48 n45 n48 38.49
c48 n48 0 0.565f
r49 n48 n49 5.726
c49 n49 0 11.83f
r50 n48 n50 39.36
c50 n50 0 5.628f
r51 n50 n51 7.836
c51 n51 0 0.5977f
r52 n51 n52 111.7
c52 n52 0 0.6573f
r53 n50 n53 11.38
c53 n53 0 10.62f
r54 n51 n54 10.38
c54 n54 0 7.949f
r55 n52 n55 81.42
c55 n55 0 2.346f
r56 n54 n56 20.45
c56 n56 0 4.008f
r57 n54 n57 116.3
c57 n57 0 3.052f
r58 n55 n58 16.23
c58 n58 0 19.95f
r59 n57 n59 213.7
c59 n59 0 11.16f
r60 n59 n60 233.2
c60 n60 0 13.7f
r61 n58 n61 16.39
c61 n61 0 3.595f
r62 n61 n62 32.29
c62 n62 0 1.3f
r63 n61 n63 14.37
c63 n63 0 9.59f
r64 n63 n64 12.56
c64 n64 0 4.984f
r65 n63 n65 377.1
c65 n65 0 6.492f
r66 n65 n66 304.6
c66 n66 0 3.617f
r67 n66 n67 38.41
c67 n67 0 0.5803f
r68 n66 n68 6.959
c68 n68 0 1.01f
r69 n68 n69 34.62
c69 n69 0 4.786f
r70 n68 n70 86.16
c70 n70 0 5.072f
r71 n69 n71 30.12
c71 n71 0 0.5863f
r72 n71 n72 110
c72 n72 0 0.6441f
r73 n72 n73 75.5
c73 n73 0 3.813f
r74 n71 n74 25.94
c74 n74 0 11.35f
r75 n73 n75 49.98
c75 n75 0 4.305f
r76 n73 n76 170.3
c76 n76 0 0.6802f
r77 n75 n77 46.29
c77 n77 0 15.28f
r78 n77 n78 87.5
c78 n78 0 4.014f
r79 n76 n79 225.3
c79 n79 0 0.9427f
r80 n77 n80 67.05
c80 n80 0 18.01f
r81 n78 n81 140
c81 n81 0 1.626f
r82 n79 n82 9.745
c82 n82 0 1.839f
r83 n80 n83 370.8
c83 n83 0 0.5646f
r84 n82 n84 21.4
c84 n84 0 7.378f
r85 n82 n85 248.8
c85 n85 0 5.952f
r86 n85 n86 242.8
c86 n86 0 1.726f
r87 n85 n87 6.687
c87 n87 0 2.709f
r88 n85 n88 5.846
c88 n88 0 0.9489f
r89 n86 n89 5.162
c89 n89 0 1.807f
r90 n87 n90 13.86
c90 n90 0 0.9947f
r91 n90 n91 10.39
c91 n91 0 0.9854f
r92 n91 n92 33.07
c92 n92 0 3.799f
r93 n91 n93 7.951
c93 n93 0 0.9549f
r94 n93 n94 12.84
c94 n94 0 2.561f
r95 n94 n95 20.09
c95 n95 0 3.45f
r96 n95 n96 268.3
c96 n96 0 9.207f
r97 n94 n97 70.09
c97 n97 0 1.729f
r98 n96 n98 36.83
c98 n98 0 10.27f
r99 n97 n99 37.42
c99 n99 0 1.103f
r100 n99 n100 8.375
c100 n100 0 19.74f
r101 n99 n101 25.48
c101 n101 0 6.063f
r102 n101 n102 40.37
c102 n102 0 1.143f
r103 n101 n103 19.28
c103 n103 0 7.561f
r104 n103 n104 26.6
c104 n104 0 3.008f
r105 n104 n105 21.85
c105 n105 0 4.1f
r106 n105 n106 354.9
c106 n106 0 9.806f
r107 n106 n107 70.47
c107 n107 0 2.517f
r108 n106 n108 132.8
c108 n108 0 0.7318f
r109 n108 n109 7.874
c109 n109 0 0.7281f
r110 n108 n110 36.07
c110 n110 0 0.8902f
r111 n110 n111 346.8
c111 n111 0 4.488f
r112 n110 n112 231.1
c112 n112 0 0.5242f
r113 n110 n113 14.5
c113 n113 0 1.583f
r114 n113 n114 15.25
c114 n114 0 0.5967f
r115 n114 n115 150.8
c115 n115 0 1.034f
r116 n115 n116 20.28
c116 n116 0 15.64f
r117 n115 n117 13.73
c117 n117 0 1.523f
r118 n115 n118 5.254
c118 n118 0 7.239f
r119 n116 n119 397.2
c119 n119 0 1.245f
r120 n118 n120 11.2
c120 n120 0 5.483f
r121 n118 n121 19.24
c121 n121 0 7.257f
r122 n119 n122 30.64
c122 n122 0 2.477f
r123 n122 n123 218.8
c123 n123 0 4.907f
r124 n122 n124 5.371
c124 n124 0 0.924f
r125 n123 n125 5.383
c125 n125 0 19.24f
r126 n124 n126 376.1
c126 n126 0 3.949f
r127 n124 n127 44.62
c127 n127 0 2.469f
r128 n127 n128 5.706
c128 n128 0 2.12f
r129 n128 n129 125.5
c129 n129 0 0.7703f
r130 n129 n130 31.49
c130 n130 0 2.057f
r131 n130 n131 37.04
c131 n131 0 0.582f
r132 n131 n132 27.01
c132 n132 0 1.24f
r133 n131 n133 7.196
c133 n133 0 5.194f
r134 n132 n134 39.37
c134 n134 0 0.9424f
r135 n133 n135 5.843
c135 n135 0 11.92f
r136 n133 n136 82.92
c136 n136 0 2.55f
r137 n134 n137 12.34
c137 n137 0 0.9436f
r138 n135 n138 99.01
c138 n138 0 5.218f
r139 n136 n139 297.5
c139 n139 0 8.856f
r140 n138 n140 18.81
c140 n140 0 7.074f
r141 n139 n141 30.59
c141 n141 0 1.234f
r142 n140 n142 20.02
c142 n142 0 6.184f
r143 n142 n143 47.18
c143 n143 0 4.406f
r144 n142 n144 15.45
c144 n144 0 0.5265f
r145 n144 n145 285.2
c145 n145 0 7.563f
r146 n144 n146 17.74
c146 n146 0 10.3f
r147 n145 n147 124.6
c147 n147 0 0.8459f
r148 n147 n148 120.8
c148 n148 0 3.521f
r149 n148 n149 16.34
c149 n149 0 0.7375f
r150 n149 n150 69.4
c150 n150 0 0.9645f
r151 n150 n151 361.7
c151 n151 0 10.44f
r152 n151 n152 40.3
c152 n152 0 11.76f
r153 n152 n153 101.3
c153 n153 0 11.02f
r154 n152 n154 25.67
c154 n154 0 3.991f
r155 n152 n155 33.24
c155 n155 0 0.5056f
r156 n154 n156 198.9
c156 n156 0 2.147f
r157 n154 n157 181.9
c157 n157 0 16.67f
r158 n157 n158 63.51
c158 n158 0 1.262f
r159 n156 n159 49.37
c159 n159 0 12.05f
r160 n159 n160 88.4
c160 n160 0 0.7579f
r161 n159 n161 8.857
c161 n161 0 3.168f
r162 n160 n162 95.13
c162 n162 0 12.05f
r163 n162 n163 35.94
c163 n163 0 1.202f
r164 n162 n164 5.878
c164 n164 0 3.855f
r165 n162 n165 75.11
c165 n165 0 7.144f
r166 n165 n166 183.2
c166 n166 0 1.983f
r167 n165 n167 236.1
c167 n167 0 2.696f
r168 n166 n168 71.16
c168 n168 0 0.7903f
r169 n168 n169 110.4
c169 n169 0 14.86f
r170 n169 n170 7.904
c170 n170 0 8.83f
r171 n168 n171 98.35
c171 n171 0 0.5953f
r172 n170 n172 14.52
c172 n172 0 4.632f
r173 n171 n173 21.32
c173 n173 0 3.036f
r174 n173 n174 291.9
c174 n174 0 2.477f
r175 n172 n175 48.26
c175 n175 0 2.559f
r176 n175 n176 11.06
c176 n176 0 1.348f
.end
