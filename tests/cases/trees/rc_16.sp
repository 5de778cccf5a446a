RC tree rc_16, 167 nodes, reach 167, written by tests/cases/trees/generate.py with seed 35: python3 tests/cases/trees/generate.py tests/cases/trees
vstep n0 0 1.8
rdriver n0 n1 33.72
c1 n1 0 1.662f
r2 n1 n2 100.3
c2 n2 0 8.898f
r3 n2 n3 11.56
c3 n3 0 1.083f
r4 n2 n4 29.84
c4 n4 0 4.325f
r5 n1 n5 59.55
c5 n5 0 0.9537f
r6 n4 n6 57.02
c6 n6 0 1.153f
r7 n4 n7 112.5
c7 n7 0 14.49f
r8 n2 n8 22.11
c8 n8 0 2.229f
r9 n3 n9 23.83
c9 n9 0 15.9f
r10 n7 n10 22.44
c10 n10 0 4.3f
r11 n3 n11 6.5
c11 n11 0 0.8638f
r12 n3 n12 324.6
c12 n12 0 1.149f
r13 n7 n13 13.82
c13 n13 0 0.8522f
r14 n9 n14 5.31
c14 n14 0 7.025f
r15 n9 n15 13.1
c15 n15 0 9.481f
r16 n7 n16 341.3
c16 n16 0 11.15f
r17 n6 n17 52.03
c17 n17 0 2.19f
r18 n14 n18 23.51
c18 n18 0 0.9542f
r19 n5 n19 235.4
c19 n19 0 0.5042f
r20 n7 n20 167.6
c20 n20 0 0.7355f
r21 n19 n21 13.79
c21 n21 0 1.027f
r22 n18 n22 185.7
c22 n22 0 4.511f
r23 n17 n23 36
c23 n23 0 0.5318f
r24 n6 n24 85.06
c24 n24 0 4.135f
r25 n7 n25 201.2
c25 n25 0 0.6039f
r26 n15 n26 10.99
c26 n26 0 4.585f
r27 n3 n27 6.696
c27 n27 0 2.547f
r28 n2 n28 6.116
c28 n28 0 1.283f
r29 n3 n29 10.09
c29 n29 0 14.97f
r30 n6 n30 109.2
c30 n30 0 0.9766f
r31 n5 n31 372.3
c31 n31 0 10.23f
r32 n9 n32 10.82
c32 n32 0 1.177f
r33 n5 n33 8.459
c33 n33 0 3.581f
r34 n5 n34 110
c34 n34 0 1.728f
r35 n17 n35 240
c35 n35 0 6.033f
r36 n22 n36 42.89
c36 n36 0 8.125f
r37 n12 n37 34.57
c37 n37 0 1.043f
r38 n19 n38 260.5
c38 n38 0 1.257f
r39 n26 n39 32.1
c39 n39 0 5.222f
r40 n17 n40 20.29
c40 n40 0 14.23f
r41 n38 n41 141.5
c41 n41 0 0.7323f
r42 n28 n42 17.01
c42 n42 0 1.382f
r43 n21 n43 222.2
c43 n43 0 19.16f
r44 n10 n44 9.8
c44 n44 0 8.247f
r45 n36 n45 263.1
c45 n45 0 1.547f
r46 n6 n46 11.31
c46 n46 0 0.7506f
r47 n15 n47 7.296
c47 n47 0 15.47f
r48 n5 n48 16.08
c48 n48 0 3.817f
r49 n15 n49 26.21
c49 n49 0 14.97f
r50 n9 n50 14.07
c50 n50 0 1.258f
r51 n30 n51 56.32
c51 n51 0 0.8653f
r52 n15 n52 117.1
c52 n52 0 1.822f
r53 n30 n53 15.03
c53 n53 0 9.019f
r54 n15 n54 154
c54 n54 0 1.559f
r55 n11 n55 14.05
c55 n55 0 12.26f
r56 n41 n56 130.2
c56 n56 0 1.941f
r57 n38 n57 22.89
c57 n57 0 3.049f
r58 n55 n58 38.24
c58 n58 0 1.149f
r59 n57 n59 5.999
c59 n59 0 10.24f
r60 n8 n60 154.1
c60 n60 0 3.038f
r61 n8 n61 238.6
c61 n61 0 2.961f
r62 n7 n62 127.3
c62 n62 0 3.498f
r63 n60 n63 115.5
c63 n63 0 2.55f
r64 n19 n64 10.53
c64 n64 0 0.7821f
r65 n45 n65 166.3
c65 n65 0 2.018f
r66 n57 n66 5.242
c66 n66 0 9.518f
r67 n2 n67 128.7
c67 n67 0 3.653f
r68 n11 n68 270.6
c68 n68 0 5.185f
r69 n48 n69 56.53
c69 n69 0 2.59f
r70 n52 n70 8.365
c70 n70 0 8.527f
r71 n64 n71 39.6
c71 n71 0 4.2f
r72 n43 n72 50.84
c72 n72 0 3.394f
r73 n57 n73 60.65
c73 n73 0 16.47f
r74 n62 n74 301.9
c74 n74 0 9.048f
r75 n12 n75 114.8
c75 n75 0 3.086f
r76 n10 n76 267.9
c76 n76 0 7.286f
r77 n8 n77 18.29
c77 n77 0 3.055f
r78 n41 n78 89.24
c78 n78 0 4.956f
r79 n74 n79 25.35
c79 n79 0 0.945f
r80 n14 n80 270.8
c80 n80 0 0.7248f
r81 n72 n81 57.11
c81 n81 0 1.496f
r82 n37 n82 28.92
c82 n82 0 1.861f
r83 n37 n83 8.257
c83 n83 0 13.79f
r84 n8 n84 59.31
c84 n84 0 0.5273f
r85 n9 n85 8.082
c85 n85 0 2.677f
r86 n14 n86 30.02
c86 n86 0 11.33f
r87 n34 n87 7.797
c87 n87 0 0.7086f
r88 n84 n88 12.4
c88 n88 0 2.776f
r89 n16 n89 123.8
c89 n89 0 1.469f
r90 n33 n90 10.35
c90 n90 0 11.94f
r91 n90 n91 257.7
c91 n91 0 2.99f
r92 n63 n92 26.35
c92 n92 0 3.337f
r93 n2 n93 25.97
c93 n93 0 0.8601f
r94 n8 n94 129.6
c94 n94 0 1.413f
r95 n93 n95 295.6
c95 n95 0 6.018f
r96 n91 n96 132.4
c96 n96 0 1.465f
r97 n53 n97 181.8
c97 n97 0 10.29f
r98 n47 n98 10.26
c98 n98 0 6.022f
r99 n17 n99 33.3
c99 n99 0 1.376f
r100 n92 n100 29.34
c100 n100 0 1.376f
r101 n77 n101 33.89
c101 n101 0 10.06f
r102 n58 n102 194.7
c102 n102 0 0.7862f
r103 n10 n103 5.632
c103 n103 0 0.7746f
r104 n31 n104 55.2
c104 n104 0 17.56f
r105 n1 n105 8.796
c105 n105 0 1.927f
r106 n44 n106 60.67
c106 n106 0 0.7565f
r107 n78 n107 347
c107 n107 0 0.9938f
r108 n52 n108 275.1
c108 n108 0 11.53f
r109 n87 n109 40.9
c109 n109 0 1.052f
r110 n66 n110 83.87
c110 n110 0 5.491f
r111 n87 n111 42.86
c111 n111 0 0.8135f
r112 n87 n112 7.969
c112 n112 0 1.321f
r113 n48 n113 93.51
c113 n113 0 2.832f
r114 n80 n114 122.1
c114 n114 0 1.74f
r115 n25 n115 13.44
c115 n115 0 7.753f
r116 n12 n116 157.6
c116 n116 0 0.9946f
r117 n56 n117 117.6
c117 n117 0 1.379f
r118 n38 n118 71.36
c118 n118 0 10.25f
r119 n110 n119 171.8
c119 n119 0 6.427f
r120 n46 n120 33.49
c120 n120 0 2.178f
r121 n11 n121 110.7
c121 n121 0 4.451f
r122 n41 n122 201.1
c122 n122 0 1.561f
r123 n122 n123 304.6
c123 n123 0 0.9416f
r124 n101 n124 96.53
c124 n124 0 12.54f
r125 n119 n125 43.31
c125 n125 0 0.7914f
r126 n96 n126 70.08
c126 n126 0 2.67f
r127 n83 n127 187.4
c127 n127 0 11.3f
r128 n16 n128 344.2
c128 n128 0 9.406f
r129 n44 n129 15.13
c129 n129 0 2.891f
r130 n44 n130 10.49
c130 n130 0 1.427f
r131 n33 n131 201.5
c131 n131 0 0.6527f
r132 n52 n132 96.64
c132 n132 0 1.156f
r133 n64 n133 97.21
c133 n133 0 1.139f
r134 n33 n134 5.925
c134 n134 0 3.752f
r135 n87 n135 201.2
c135 n135 0 17.31f
r136 n51 n136 248
c136 n136 0 0.8701f
r137 n18 n137 159.7
c137 n137 0 2.411f
r138 n117 n138 6.51
c138 n138 0 1.594f
r139 n7 n139 274
c139 n139 0 8.815f
r140 n138 n140 28.7
c140 n140 0 3.749f
r141 n32 n141 47.97
c141 n141 0 10.61f
r142 n62 n142 5.561
c142 n142 0 15.98f
r143 n61 n143 12.66
c143 n143 0 0.6417f
r144 n123 n144 81.53
c144 n144 0 4.191f
r145 n2 n145 10.28
c145 n145 0 18.13f
r146 n72 n146 12.14
c146 n146 0 2.73f
r147 n111 n147 219.2
c147 n147 0 3.942f
r148 n92 n148 125.6
c148 n148 0 3.047f
r149 n48 n149 28.35
c149 n149 0 5.54f
r150 n13 n150 22.5
c150 n150 0 2.684f
r151 n96 n151 5.374
c151 n151 0 1.281f
r152 n6 n152 394.9
c152 n152 0 13.52f
r153 n95 n153 151.9
c153 n153 0 0.9526f
r154 n113 n154 36.79
c154 n154 0 14.16f
r155 n57 n155 13.43
c155 n155 0 1.934f
r156 n6 n156 44.09
c156 n156 0 11.96f
r157 n40 n157 10.49
c157 n157 0 12.96f
r158 n45 n158 5.83
c158 n158 0 0.6433f
r159 n106 n159 309.5
c159 n159 0 1.173f
r160 n100 n160 23.9
c160 n160 0 8.62f
r161 n87 n161 106
c161 n161 0 0.8422f
r162 n87 n162 79.11
c162 n162 0 1.496f
r163 n110 n163 22.25
c163 n163 0 2.608f
r164 n39 n164 14.5
c164 n164 0 1.824f
r165 n56 n165 170.3
c165 n165 0 4.221f
r166 n21 n166 8.419
c166 n166 0 19.68f
r167 n127 n167 125.8
c167 n167 0 0.6361f
.end
