RC tree rc_02, 154 nodes, reach 1, written by tests/cases/trees/generate.py with seed 35: python3 tests/cases/trees/generate.py tests/cases/trees
vstep n0 0 1.8
rdriver n0 n1 24.3
c1 n1 0 1.907f
r2 n1 n2 28.94
c2 n2 0 0.826f
r3 n2 n3 54.38
c3 n3 0 18.97f
r4 n3 n4 320.5
c4 n4 0 13.98f
r5 n4 n5 122.1
c5 n5 0 4.489f
r6 n5 n6 20.53
c6 n6 0 2.158f
r7 n6 n7 35.96
c7 n7 0 1.001f
r8 n7 n8 60.34
c8 n8 0 2.955f
r9 n8 n9 45.63
c9 n9 0 4.78f
r10 n9 n10 5.405
c10 n10 0 7.094f
r11 n10 n11 6.774
c11 n11 0 0.8364f
r12 n11 n12 39.31
c12 n12 0 4.517f
r13 n12 n13 5.368
c13 n13 0 4.035f
r14 n13 n14 49.95
c14 n14 0 14.8f
r15 n14 n15 95.6
c15 n15 0 0.7435f
r16 n15 n16 27.13
c16 n16 0 3.222f
r17 n16 n17 34.85
c17 n17 0 3.971f
r18 n17 n18 65.79
c18 n18 0 1.145f
r19 n18 n19 61.6
c19 n19 0 15.65f
r20 n19 n20 49.25
c20 n20 0 12.14f
r21 n20 n21 68.21
c21 n21 0 0.9011f
r22 n21 n22 43.27
c22 n22 0 1.236f
r23 n22 n23 27.1
c23 n23 0 1.046f
r24 n23 n24 271
c24 n24 0 6.239f
r25 n24 n25 15.63
c25 n25 0 9.758f
r26 n25 n26 15.32
c26 n26 0 8.494f
r27 n26 n27 23.39
c27 n27 0 17.45f
r28 n27 n28 7.275
c28 n28 0 1.412f
r29 n28 n29 35.74
c29 n29 0 1.618f
r30 n29 n30 246.7
c30 n30 0 6.796f
r31 n30 n31 5.141
c31 n31 0 1.932f
r32 n31 n32 21.35
c32 n32 0 0.9925f
r33 n32 n33 170.7
c33 n33 0 0.7748f
r34 n33 n34 297
c34 n34 0 0.8117f
r35 n34 n35 53.26
c35 n35 0 13.16f
r36 n35 n36 25.86
c36 n36 0 3.127f
r37 n36 n37 11.98
c37 n37 0 7.56f
r38 n37 n38 60.02
c38 n38 0 16.48f
r39 n38 n39 10.08
c39 n39 0 10.34f
r40 n39 n40 5.636
c40 n40 0 0.9559f
r41 n40 n41 24.1
c41 n41 0 4.037f
r42 n41 n42 110.9
c42 n42 0 6.657f
r43 n42 n43 45.39
c43 n43 0 10.77f
r44 n43 n44 6.265
c44 n44 0 11.6f
r45 n44 n45 17.55
c45 n45 0 6.794f
r46 n45 n46 6.12
c46 n46 0 18.12f
r47 n46 n47 82.36
c47 n47 0 4.234f
r48 n47 n48 38.02
c48 n48 0 12.63f
r49 n48 n49 227.3
c49 n49 0 0.6644f
r50 n49 n50 28.07
c50 n50 0 10.54f
r51 n50 n51 265.4
c51 n51 0 1.977f
r52 n51 n52 181.4
c52 n52 0 0.9832f
r53 n52 n53 97.72
c53 n53 0 2.962f
r54 n53 n54 47.17
c54 n54 0 0.9339f
r55 n54 n55 11.87
c55 n55 0 2.483f
r56 n55 n56 7.022
c56 n56 0 9.691f
r57 n56 n57 18.46
c57 n57 0 11.45f
r58 n57 n58 5.16
c58 n58 0 8.114f
r59 n58 n59 297.2
c59 n59 0 16.15f
r60 n59 n60 38
c60 n60 0 2.303f
r61 n60 n61 160
c61 n61 0 0.8737f
r62 n61 n62 40.25
c62 n62 0 4.877f
r63 n62 n63 18.5
c63 n63 0 9.87f
r64 n63 n64 49.09
c64 n64 0 1.688f
r65 n64 n65 7.142
c65 n65 0 4.572f
r66 n65 n66 26.47
c66 n66 0 12f
r67 n66 n67 8.304
c67 n67 0 0.5864f
r68 n67 n68 6.725
c68 n68 0 1.346f
r69 n68 n69 114.9
c69 n69 0 9.946f
r70 n69 n70 13.94
c70 n70 0 4.119f
r71 n70 n71 318.6
c71 n71 0 2.396f
r72 n71 n72 50.48
c72 n72 0 1.45f
r73 n72 n73 226
c73 n73 0 1.985f
r74 n73 n74 20.06
c74 n74 0 3.362f
r75 n74 n75 21.35
c75 n75 0 2.542f
r76 n75 n76 12.89
c76 n76 0 1.123f
r77 n76 n77 29.87
c77 n77 0 17.52f
r78 n77 n78 5.396
c78 n78 0 1.275f
r79 n78 n79 31.05
c79 n79 0 0.5525f
r80 n79 n80 5.209
c80 n80 0 1.834f
r81 n80 n81 22.53
c81 n81 0 11.02f
r82 n81 n82 11.84
c82 n82 0 14.92f
r83 n82 n83 10.5
c83 n83 0 2.902f
r84 n83 n84 5.657
c84 n84 0 8.31f
r85 n84 n85 24.74
c85 n85 0 8.583f
r86 n85 n86 41.83
c86 n86 0 1.317f
r87 n86 n87 26.8
c87 n87 0 2.367f
r88 n87 n88 6.364
c88 n88 0 14.9f
r89 n88 n89 239.7
c89 n89 0 9.253f
r90 n89 n90 10.94
c90 n90 0 0.7153f
r91 n90 n91 10.34
c91 n91 0 3.566f
r92 n91 n92 124.5
c92 n92 0 2.983f
r93 n92 n93 16.74
c93 n93 0 6.132f
r94 n93 n94 7.427
c94 n94 0 0.7376f
r95 n94 n95 37.96
c95 n95 0 13.75f
r96 n95 n96 129.6
c96 n96 0 3.771f
r97 n96 n97 49.61
c97 n97 0 11.88f
r98 n97 n98 198.9
c98 n98 0 13.26f
r99 n98 n99 210.7
c99 n99 0 1.876f
r100 n99 n100 37.43
c100 n100 0 8.516f
r101 n100 n101 206
c101 n101 0 16.81f
r102 n101 n102 282.6
c102 n102 0 10.51f
r103 n102 n103 22.52
c103 n103 0 7.872f
r104 n103 n104 268.8
c104 n104 0 0.8985f
r105 n104 n105 22.82
c105 n105 0 4.253f
r106 n105 n106 133.5
c106 n106 0 2.178f
r107 n106 n107 234.3
c107 n107 0 0.8651f
r108 n107 n108 12.88
c108 n108 0 3.744f
r109 n108 n109 6.828
c109 n109 0 0.6056f
r110 n109 n110 292.4
c110 n110 0 10.62f
r111 n110 n111 86.44
c111 n111 0 0.6995f
r112 n111 n112 310
c112 n112 0 7.133f
r113 n112 n113 50.23
c113 n113 0 1.017f
r114 n113 n114 5.611
c114 n114 0 9.566f
r115 n114 n115 8.1
c115 n115 0 5.357f
r116 n115 n116 380.1
c116 n116 0 0.7701f
r117 n116 n117 25.8
c117 n117 0 0.636f
r118 n117 n118 5.246
c118 n118 0 0.6882f
r119 n118 n119 115.6
c119 n119 0 17.33f
r120 n119 n120 8.117
c120 n120 0 1.668f
r121 n120 n121 186
c121 n121 0 0.6212f
r122 n121 n122 189.2
c122 n122 0 1.603f
r123 n122 n123 22.11
c123 n123 0 0.6318f
r124 n123 n124 180.9
c124 n124 0 2.634f
r125 n124 n125 20.62
c125 n125 0 0.7713f
r126 n125 n126 90.04
c126 n126 0 10.57f
r127 n126 n127 299.6
c127 n127 0 2.003f
r128 n127 n128 11.09
c128 n128 0 0.8523f
r129 n128 n129 16.68
c129 n129 0 16.06f
r130 n129 n130 103.8
c130 n130 0 3.591f
r131 n130 n131 33.33
c131 n131 0 0.9079f
r132 n131 n132 17.08
c132 n132 0 3.413f
r133 n132 n133 101.6
c133 n133 0 7.421f
r134 n133 n134 120.6
c134 n134 0 5.084f
r135 n134 n135 13.5
c135 n135 0 0.7911f
r136 n135 n136 32.53
c136 n136 0 0.6816f
r137 n136 n137 359.7
c137 n137 0 0.8645f
r138 n137 n138 30.25
c138 n138 0 9.125f
r139 n138 n139 5.198
c139 n139 0 4.593f
r140 n139 n140 276.4
c140 n140 0 14.35f
r141 n140 n141 25.9
c141 n141 0 19.42f
r142 n141 n142 10.98
c142 n142 0 4.368f
r143 n142 n143 220.5
c143 n143 0 4.549f
r144 n143 n144 33.55
c144 n144 0 0.6429f
r145 n144 n145 9.141
c145 n145 0 3.495f
r146 n145 n146 71.3
c146 n146 0 10.44f
r147 n146 n147 24.72
c147 n147 0 7.81f
r148 n147 n148 392.6
c148 n148 0 0.7813f
r149 n148 n149 164.7
c149 n149 0 0.7594f
r150 n149 n150 127
c150 n150 0 9.343f
r151 n150 n151 75.55
c151 n151 0 0.6758f
r152 n151 n152 49.98
c152 n152 0 14.3f
r153 n152 n153 26.8
c153 n153 0 9.048f
r154 n153 n154 78.14
c154 n154 0 6.894f
.end
