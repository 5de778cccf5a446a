RC tree rc_05, 190 nodes, reach 5, written by tests/cases/trees/generate.py with seed 35: python3 tests/cases/trees/generate.py tests/cases/trees
vstep n0 0 1.8
rdriver n0 n1 174.2
c1 n1 0 9.175f
r2 n1 n2 10.84
c2 n2 0 0.5298f
r3 n2 n3 325.7
c3 n3 0 6.554f
r4 n3 n4 321.3
c4 n4 0 9.357f
r5 n3 n5 21.68
c5 n5 0 4.063f
r6 n3 n6 15.55
c6 n6 0 3.323f
r7 n6 n7 9.629
c7 n7 0 8.04f
r8 n6 n8 129.9
c8 n8 0 11.59f
r9 n6 n9 27.65
c9 n9 0 0.8817f
r10 n5 n10 146.3
c10 n10 0 0.7215f
r11 n7 n11 13.66
c11 n11 0 4.851f
r12 n11 n12 30.64
c12 n12 0 4.816f
r13 n9 n13 124.7
c13 n13 0 0.894f
r14 n10 n14 179.6
c14 n14 0 12.51f
r15 n11 n15 5.053
c15 n15 0 3.962f
r16 n12 n16 341.2
c16 n16 0 1.387f
r17 n14 n17 18.31
c17 n17 0 1.787f
r18 n13 n18 27.7
c18 n18 0 15.32f
r19 n15 n19 7.142
c19 n19 0 1.932f
r20 n16 n20 34.9
c20 n20 0 16.11f
r21 n16 n21 21.92
c21 n21 0 2.578f
r22 n19 n22 25.4
c22 n22 0 0.7845f
r23 n21 n23 246.5
c23 n23 0 5.634f
r24 n19 n24 130.1
c24 n24 0 0.8936f
r25 n20 n25 48.71
c25 n25 0 0.8581f
r26 n21 n26 11.55
c26 n26 0 1.523f
r27 n22 n27 90.18
c27 n27 0 1.299f
r28 n27 n28 330.3
c28 n28 0 6.503f
r29 n26 n29 87.03
c29 n29 0 3.359f
r30 n29 n30 143.1
c30 n30 0 4.782f
r31 n28 n31 10.65
c31 n31 0 4.244f
r32 n30 n32 32.07
c32 n32 0 2.15f
r33 n29 n33 301.7
c33 n33 0 2.539f
r34 n33 n34 5.24
c34 n34 0 15.86f
r35 n30 n35 36.32
c35 n35 0 8.459f
r36 n32 n36 133
c36 n36 0 5.39f
r37 n34 n37 15.84
c37 n37 0 0.99f
r38 n34 n38 56.05
c38 n38 0 9.095f
r39 n35 n39 6.728
c39 n39 0 11.45f
r40 n39 n40 64.6
c40 n40 0 0.6175f
r41 n38 n41 19.24
c41 n41 0 1.238f
r42 n37 n42 123.2
c42 n42 0 0.8347f
r43 n38 n43 207.2
c43 n43 0 1.693f
r44 n41 n44 26.74
c44 n44 0 12.23f
r45 n41 n45 101.4
c45 n45 0 2.808f
r46 n44 n46 63.85
c46 n46 0 2.25f
r47 n44 n47 63.77
c47 n47 0 1.044f
r48 n47 n48 83.24
c48 n48 0 1.038f
r49 n47 n49 23.91
c49 n49 0 1.377f
r50 n48 n50 51.45
c50 n50 0 1.396f
r51 n46 n51 47.34
c51 n51 0 0.5629f
r52 n49 n52 80.8
c52 n52 0 7.267f
r53 n50 n53 13.36
c53 n53 0 1.256f
r54 n52 n54 6.194
c54 n54 0 15.96f
r55 n53 n55 18.65
c55 n55 0 1.102f
r56 n54 n56 5.315
c56 n56 0 4.951f
r57 n52 n57 26.34
c57 n57 0 3.459f
r58 n54 n58 204.3
c58 n58 0 3.478f
r59 n54 n59 22.46
c59 n59 0 2.676f
r60 n59 n60 105.2
c60 n60 0 2.65f
r61 n58 n61 7.61
c61 n61 0 1.702f
r62 n57 n62 185.1
c62 n62 0 1.724f
r63 n58 n63 385.8
c63 n63 0 6.484f
r64 n59 n64 26.96
c64 n64 0 2.412f
r65 n63 n65 41.85
c65 n65 0 4.074f
r66 n62 n66 118.9
c66 n66 0 5.242f
r67 n65 n67 16.84
c67 n67 0 1.34f
r68 n64 n68 395.7
c68 n68 0 19.23f
r69 n68 n69 25.41
c69 n69 0 4.946f
r70 n67 n70 7.824
c70 n70 0 1.392f
r71 n68 n71 20.04
c71 n71 0 0.7478f
r72 n71 n72 17.31
c72 n72 0 1.875f
r73 n68 n73 7.675
c73 n73 0 12.5f
r74 n72 n74 15.49
c74 n74 0 3.806f
r75 n72 n75 7.65
c75 n75 0 15.01f
r76 n73 n76 11.61
c76 n76 0 6.685f
r77 n72 n77 25.51
c77 n77 0 6.318f
r78 n74 n78 63.77
c78 n78 0 1.027f
r79 n75 n79 337.3
c79 n79 0 3.83f
r80 n75 n80 44.61
c80 n80 0 2.799f
r81 n77 n81 25.85
c81 n81 0 1.369f
r82 n81 n82 14.24
c82 n82 0 2.921f
r83 n80 n83 6.22
c83 n83 0 2.035f
r84 n80 n84 200.5
c84 n84 0 2.681f
r85 n80 n85 15.29
c85 n85 0 0.7354f
r86 n85 n86 68.52
c86 n86 0 0.8347f
r87 n85 n87 129.9
c87 n87 0 6.232f
r88 n86 n88 375.7
c88 n88 0 5.552f
r89 n84 n89 68.27
c89 n89 0 15.73f
r90 n88 n90 42.92
c90 n90 0 1.363f
r91 n87 n91 205
c91 n91 0 1.219f
r92 n89 n92 10.95
c92 n92 0 1.128f
r93 n92 n93 42.67
c93 n93 0 7.499f
r94 n93 n94 352.6
c94 n94 0 14.03f
r95 n91 n95 45.39
c95 n95 0 0.5477f
r96 n92 n96 142.3
c96 n96 0 0.827f
r97 n94 n97 272.5
c97 n97 0 1.68f
r98 n93 n98 7.555
c98 n98 0 1.273f
r99 n94 n99 17.15
c99 n99 0 0.9563f
r100 n98 n100 10.24
c100 n100 0 6.176f
r101 n96 n101 46.9
c101 n101 0 14.18f
r102 n97 n102 14.75
c102 n102 0 1.284f
r103 n99 n103 380.6
c103 n103 0 1.096f
r104 n103 n104 28.72
c104 n104 0 5.662f
r105 n101 n105 214.6
c105 n105 0 3.42f
r106 n101 n106 5.622
c106 n106 0 0.6351f
r107 n106 n107 196.5
c107 n107 0 17.09f
r108 n103 n108 298.1
c108 n108 0 6.947f
r109 n106 n109 10.92
c109 n109 0 7.238f
r110 n106 n110 286.6
c110 n110 0 4.162f
r111 n110 n111 10.32
c111 n111 0 1.236f
r112 n107 n112 20.77
c112 n112 0 2.367f
r113 n108 n113 27.19
c113 n113 0 1.02f
r114 n109 n114 5.817
c114 n114 0 9.013f
r115 n110 n115 9.835
c115 n115 0 1.227f
r116 n113 n116 11.95
c116 n116 0 1.876f
r117 n114 n117 146.1
c117 n117 0 0.5456f
r118 n114 n118 67.55
c118 n118 0 0.6361f
r119 n117 n119 39.71
c119 n119 0 8.099f
r120 n119 n120 62.99
c120 n120 0 1.046f
r121 n117 n121 15.42
c121 n121 0 11.22f
r122 n120 n122 25.18
c122 n122 0 12.96f
r123 n120 n123 175.6
c123 n123 0 3.058f
r124 n121 n124 220.4
c124 n124 0 2.434f
r125 n121 n125 311.3
c125 n125 0 3.034f
r126 n121 n126 24.67
c126 n126 0 0.9749f
r127 n123 n127 27.99
c127 n127 0 1.227f
r128 n125 n128 7.835
c128 n128 0 6.928f
r129 n124 n129 72.97
c129 n129 0 0.5619f
r130 n129 n130 44.38
c130 n130 0 12.93f
r131 n127 n131 152.1
c131 n131 0 5.056f
r132 n127 n132 48.76
c132 n132 0 1.605f
r133 n131 n133 15.45
c133 n133 0 1.448f
r134 n132 n134 222.4
c134 n134 0 4.213f
r135 n134 n135 12.77
c135 n135 0 19.9f
r136 n133 n136 191.4
c136 n136 0 0.7513f
r137 n132 n137 40.88
c137 n137 0 12.45f
r138 n137 n138 115.6
c138 n138 0 0.8843f
r139 n136 n139 244.4
c139 n139 0 2.019f
r140 n139 n140 7.026
c140 n140 0 14.58f
r141 n138 n141 319.9
c141 n141 0 2.206f
r142 n137 n142 45.07
c142 n142 0 12.78f
r143 n138 n143 99.91
c143 n143 0 13.4f
r144 n143 n144 32.31
c144 n144 0 11.7f
r145 n142 n145 35.38
c145 n145 0 0.8083f
r146 n141 n146 9.487
c146 n146 0 5.259f
r147 n145 n147 42.29
c147 n147 0 10.25f
r148 n143 n148 119
c148 n148 0 0.7394f
r149 n146 n149 11.29
c149 n149 0 5.162f
r150 n145 n150 17.75
c150 n150 0 0.6513f
r151 n148 n151 114.6
c151 n151 0 1.945f
r152 n149 n152 97.75
c152 n152 0 12.4f
r153 n149 n153 7.184
c153 n153 0 0.5542f
r154 n152 n154 7.186
c154 n154 0 0.6619f
r155 n150 n155 249.6
c155 n155 0 0.5912f
r156 n154 n156 218.2
c156 n156 0 0.7854f
r157 n155 n157 227.4
c157 n157 0 19.88f
r158 n154 n158 61.78
c158 n158 0 2.944f
r159 n154 n159 9.186
c159 n159 0 1.505f
r160 n155 n160 95.85
c160 n160 0 12.22f
r161 n158 n161 285.2
c161 n161 0 1.285f
r162 n159 n162 6.013
c162 n162 0 4.86f
r163 n159 n163 145.4
c163 n163 0 10.04f
r164 n160 n164 5.263
c164 n164 0 10.71f
r165 n162 n165 15
c165 n165 0 0.552f
r166 n163 n166 42.33
c166 n166 0 0.7557f
r167 n166 n167 93.46
c167 n167 0 0.8761f
r168 n163 n168 57.17
c168 n168 0 1.051f
r169 n168 n169 371.7
c169 n169 0 10.74f
r170 n165 n170 241.7
c170 n170 0 6.547f
r171 n168 n171 112.8
c171 n171 0 12.02f
r172 n171 n172 15.45
c172 n172 0 7.886f
r173 n168 n173 6.809
c173 n173 0 1.472f
r174 n169 n174 243.8
c174 n174 0 2.143f
r175 n171 n175 13.75
c175 n175 0 1.047f
r176 n171 n176 27.25
c176 n176 0 4.602f
r177 n175 n177 136
c177 n177 0 5.584f
r178 n176 n178 37.14
c178 n178 0 0.8874f
r179 n174 n179 6.328
c179 n179 0 0.6849f
r180 n178 n180 17.49
c180 n180 0 0.6025f
r181 n179 n181 9.543
c181 n181 0 14.96f
r182 n178 n182 8.758
c182 n182 0 6.021f
r183 n178 n183 375.4
c183 n183 0 8.187f
r184 n182 n184 27.78
c184 n184 0 0.8903f
r185 n182 n185 23.68
c185 n185 0 4.51f
r186 n182 n186 10.17
c186 n186 0 2.101f
r187 n186 n187 53.8
c187 n187 0 2.107f
r188 n184 n188 206.8
c188 n188 0 13.4f
r189 n188 n189 7.449
c189 n189 0 2.154f
r190 n186 n190 149.5
c190 n190 0 1.38f
.end
