RC tree rc_21, 193 nodes, reach 2, written by tests/cases/trees/generate.py with seed 35: python3 tests/cases/trees/generate.py tests/cases/trees
vstep n0 0 1.8
rdriver n0 n1 714.3
c1 n1 0 1.657f
r2 n1 n2 131
c2 n2 0 17.67f
r3 n2 n3 17.66
c3 n3 0 18.13f
r4 n3 n4 88.68
c4 n4 0 1.298f
r5 n4 n5 14.52
c5 n5 0 0.5552f
r6 n5 n6 7.621
c6 n6 0 0.9066f
r7 n6 n7 25.55
c7 n7 0 3.391f
r8 n6 n8 284
c8 n8 0 14.24f
r9 n8 n9 55.1
c9 n9 0 1.24f
r10 n8 n10 12.63
c10 n10 0 2.21f
r11 n9 n11 183.5
c11 n11 0 1.011f
r12 n10 n12 55.7
c12 n12 0 4.514f
r13 n11 n13 10.96
c13 n13 0 7.571f
r14 n12 n14 308.1
c14 n14 0 1.768f
r15 n13 n15 51.38
c15 n15 0 1.018f
r16 n15 n16 17.24
c16 n16 0 13.06f
r17 n15 n17 20.08
c17 n17 0 3.659f
r18 n16 n18 13.46
c18 n18 0 4.236f
r19 n18 n19 254.8
c19 n19 0 10.73f
r20 n19 n20 15.39
c20 n20 0 5.525f
r21 n20 n21 8.466
c21 n21 0 0.6597f
r22 n21 n22 19.25
c22 n22 0 0.6539f
r23 n21 n23 7.099
c23 n23 0 1.439f
r24 n22 n24 49.7
c24 n24 0 12.74f
r25 n24 n25 7.349
c25 n25 0 0.8249f
r26 n25 n26 21.5
c26 n26 0 0.6315f
r27 n25 n27 9.969
c27 n27 0 17.94f
r28 n27 n28 39.83
c28 n28 0 2.049f
r29 n28 n29 33.59
c29 n29 0 6.651f
r30 n29 n30 104.7
c30 n30 0 1.746f
r31 n30 n31 186.1
c31 n31 0 2.177f
r32 n30 n32 5.916
c32 n32 0 2.984f
r33 n32 n33 149.8
c33 n33 0 2.849f
r34 n32 n34 12.65
c34 n34 0 2.193f
r35 n33 n35 59.1
c35 n35 0 8.616f
r36 n34 n36 168.6
c36 n36 0 3.161f
r37 n36 n37 7.507
c37 n37 0 3.229f
r38 n37 n38 221.4
c38 n38 0 4.614f
r39 n37 n39 52.52
c39 n39 0 5.057f
r40 n38 n40 32.5
c40 n40 0 0.9969f
r41 n39 n41 8.32
c41 n41 0 14.79f
r42 n40 n42 6.605
c42 n42 0 2.515f
r43 n42 n43 55.14
c43 n43 0 1.035f
r44 n43 n44 6.106
c44 n44 0 2.982f
r45 n43 n45 176.9
c45 n45 0 0.9127f
r46 n44 n46 182.5
c46 n46 0 6.926f
r47 n46 n47 9.998
c47 n47 0 2.069f
r48 n46 n48 35.69
c48 n48 0 12.92f
r49 n48 n49 15.06
c49 n49 0 6.222f
r50 n48 n50 7.352
c50 n50 0 19.54f
r51 n50 n51 32.42
c51 n51 0 12f
r52 n50 n52 319.3
c52 n52 0 0.7007f
r53 n52 n53 16.26
c53 n53 0 2.479f
r54 n52 n54 384.9
c54 n54 0 11.21f
r55 n53 n55 280.4
c55 n55 0 8.577f
r56 n54 n56 67.01
c56 n56 0 0.7648f
r57 n56 n57 21.35
c57 n57 0 6.673f
r58 n57 n58 166.8
c58 n58 0 3.319f
r59 n58 n59 200.4
c59 n59 0 13.78f
r60 n58 n60 85.71
c60 n60 0 2.676f
r61 n60 n61 21.03
c61 n61 0 0.574f
r62 n61 n62 12.15
c62 n62 0 5.606f
r63 n62 n63 44.78
c63 n63 0 1.801f
r64 n63 n64 119.2
c64 n64 0 4.019f
r65 n64 n65 48.24
c65 n65 0 8.817f
r66 n64 n66 41.64
c66 n66 0 2.306f
r67 n65 n67 5.802
c67 n67 0 5.14f
r68 n66 n68 19.99
c68 n68 0 2.932f
r69 n67 n69 22.45
c69 n69 0 0.9934f
r70 n68 n70 36.35
c70 n70 0 0.532f
r71 n69 n71 216.5
c71 n71 0 19.97f
r72 n70 n72 19.4
c72 n72 0 4.011f
r73 n72 n73 70.8
c73 n73 0 15.7f
r74 n72 n74 71.18
c74 n74 0 9.229f
r75 n73 n75 22.39
c75 n75 0 1.003f
r76 n74 n76 5.823
c76 n76 0 0.9213f
r77 n75 n77 193.9
c77 n77 0 7.005f
r78 n77 n78 229.5
c78 n78 0 0.9495f
r79 n77 n79 45.62
c79 n79 0 1.227f
r80 n78 n80 112.6
c80 n80 0 0.6876f
r81 n80 n81 306.2
c81 n81 0 3.248f
r82 n81 n82 7.708
c82 n82 0 7.146f
r83 n82 n83 14.19
c83 n83 0 1.406f
r84 n82 n84 20.29
c84 n84 0 2.403f
r85 n83 n85 270.2
c85 n85 0 0.6417f
r86 n84 n86 8.109
c86 n86 0 4.077f
r87 n86 n87 14.67
c87 n87 0 0.7335f
r88 n87 n88 79.9
c88 n88 0 14.32f
r89 n88 n89 361.4
c89 n89 0 1.171f
r90 n88 n90 7.453
c90 n90 0 17.25f
r91 n89 n91 63.03
c91 n91 0 2.064f
r92 n90 n92 42.3
c92 n92 0 4.681f
r93 n92 n93 354
c93 n93 0 9.474f
r94 n92 n94 24.74
c94 n94 0 1.897f
r95 n93 n95 15.43
c95 n95 0 1.597f
r96 n95 n96 197.7
c96 n96 0 1.174f
r97 n96 n97 41.82
c97 n97 0 0.7495f
r98 n97 n98 159
c98 n98 0 13.58f
r99 n97 n99 14.1
c99 n99 0 2.383f
r100 n99 n100 246.5
c100 n100 0 4.981f
r101 n100 n101 33.83
c101 n101 0 1.361f
r102 n100 n102 84.68
c102 n102 0 1.067f
r103 n102 n103 63.11
c103 n103 0 11.26f
r104 n102 n104 11.22
c104 n104 0 3.27f
r105 n104 n105 84.16
c105 n105 0 6.526f
r106 n104 n106 108.5
c106 n106 0 7.011f
r107 n106 n107 56.88
c107 n107 0 7.396f
r108 n107 n108 42.31
c108 n108 0 1.29f
r109 n108 n109 379.4
c109 n109 0 6.585f
r110 n109 n110 289.1
c110 n110 0 1.088f
r111 n110 n111 365.8
c111 n111 0 8.505f
r112 n110 n112 35.72
c112 n112 0 9.317f
r113 n111 n113 171.3
c113 n113 0 0.5821f
r114 n113 n114 18.93
c114 n114 0 19.11f
r115 n114 n115 268.5
c115 n115 0 0.7078f
r116 n115 n116 8.461
c116 n116 0 2.413f
r117 n116 n117 78.4
c117 n117 0 10.88f
r118 n116 n118 30.84
c118 n118 0 4.646f
r119 n117 n119 23.77
c119 n119 0 11.32f
r120 n119 n120 7.068
c120 n120 0 16.43f
r121 n119 n121 85.92
c121 n121 0 15.99f
r122 n120 n122 8.532
c122 n122 0 5.986f
r123 n122 n123 285
c123 n123 0 1.364f
r124 n122 n124 374.4
c124 n124 0 1.212f
r125 n123 n125 125.7
c125 n125 0 7.344f
r126 n124 n126 125.9
c126 n126 0 0.6628f
r127 n125 n127 58.22
c127 n127 0 4.558f
r128 n127 n128 70.71
c128 n128 0 4.842f
r129 n127 n129 135.7
c129 n129 0 0.643f
r130 n128 n130 115.1
c130 n130 0 1.076f
r131 n129 n131 6.765
c131 n131 0 7.598f
r132 n131 n132 233.3
c132 n132 0 16.52f
r133 n131 n133 115.8
c133 n133 0 5.355f
r134 n132 n134 102.8
c134 n134 0 9.58f
r135 n134 n135 8.53
c135 n135 0 3.394f
r136 n134 n136 16.77
c136 n136 0 2.799f
r137 n136 n137 6.426
c137 n137 0 13.96f
r138 n136 n138 84.79
c138 n138 0 7.778f
r139 n137 n139 5.847
c139 n139 0 5.283f
r140 n139 n140 58.58
c140 n140 0 2.461f
r141 n139 n141 88.78
c141 n141 0 3.64f
r142 n140 n142 8.513
c142 n142 0 2.196f
r143 n141 n143 29.75
c143 n143 0 0.8367f
r144 n143 n144 161.4
c144 n144 0 10.24f
r145 n143 n145 45.59
c145 n145 0 1.411f
r146 n144 n146 192.2
c146 n146 0 1.036f
r147 n146 n147 36.24
c147 n147 0 3.649f
r148 n147 n148 204.7
c148 n148 0 0.6436f
r149 n147 n149 23.26
c149 n149 0 9.081f
r150 n148 n150 292
c150 n150 0 15.2f
r151 n149 n151 312.3
c151 n151 0 11.44f
r152 n151 n152 68.37
c152 n152 0 1.089f
r153 n152 n153 327.8
c153 n153 0 3.618f
r154 n153 n154 6.193
c154 n154 0 9.868f
r155 n154 n155 12.5
c155 n155 0 18.84f
r156 n154 n156 48.92
c156 n156 0 4.958f
r157 n156 n157 141.8
c157 n157 0 9.518f
r158 n157 n158 5.994
c158 n158 0 0.5341f
r159 n158 n159 119
c159 n159 0 3.837f
r160 n159 n160 25.34
c160 n160 0 0.5959f
r161 n160 n161 152.8
c161 n161 0 18.61f
r162 n161 n162 25.21
c162 n162 0 3.194f
r163 n161 n163 109.6
c163 n163 0 10.02f
r164 n163 n164 162.2
c164 n164 0 1.01f
r165 n164 n165 305.1
c165 n165 0 13.91f
r166 n164 n166 72.95
c166 n166 0 5.454f
r167 n166 n167 90.85
c167 n167 0 3.497f
r168 n167 n168 115.3
c168 n168 0 0.5342f
r169 n167 n169 192
c169 n169 0 2.9f
r170 n169 n170 107.6
c170 n170 0 1.803f
r171 n169 n171 286.1
c171 n171 0 5.069f
r172 n171 n172 14.95
c172 n172 0 5.966f
r173 n172 n173 88.41
c173 n173 0 18.98f
r174 n172 n174 131.8
c174 n174 0 3.671f
r175 n174 n175 189.5
c175 n175 0 1.105f
r176 n175 n176 80.89
c176 n176 0 0.5994f
r177 n176 n177 66.72
c177 n177 0 0.6161f
r178 n176 n178 137.5
c178 n178 0 4.722f
r179 n178 n179 12.59
c179 n179 0 2.38f
r180 n179 n180 22.33
c180 n180 0 1.777f
r181 n180 n181 45.88
c181 n181 0 9.459f
r182 n181 n182 13.67
c182 n182 0 19.51f
r183 n182 n183 93.38
c183 n183 0 18.83f
r184 n183 n184 206
c184 n184 0 12.14f
r185 n183 n185 6.749
c185 n185 0 4.518f
r186 n184 n186 22.63
c186 n186 0 1.282f
r187 n186 n187 159.4
c187 n187 0 2.397f
r188 n186 n188 27.07
c188 n188 0 13.72f
r189 n187 n189 24.4
c189 n189 0 2.386f
r190 n189 n190 14.61
c190 n190 0 0.9527f
r191 n189 n191 173.3
c191 n191 0 6.707f
r192 n190 n192 55.58
c192 n192 0 2.059f
r193 n192 n193 133.5
c193 n193 0 12.77f
.end
