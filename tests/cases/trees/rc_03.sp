RC tree rc_03, 157 nodes, reach 40, written by tests/cases/trees/generate.py with seed 35: python3 tests/cases/trees/generate.py tests/cases/trees
vstep n0 0 1.8
rdriver n0 n1 21
c1 n1 0 0.5973f
r2 n1 n2 10.72
c2 n2 0 0.5984f
r3 n2 n3 65.38
c3 n3 0 14.97f
r4 n2 n4 30.62
c4 n4 0 11.47f
r5 n4 n5 14.75
c5 n5 0 2.435f
r6 n4 n6 13.16
c6 n6 0 5.018f
r7 n1 n7 128.7
c7 n7 0 1.843f
r8 n3 n8 5.168
c8 n8 0 2.366f
r9 n4 n9 148.6
c9 n9 0 9.456f
r10 n5 n10 59.9
c10 n10 0 1.387f
r11 n3 n11 112.4
c11 n11 0 4.609f
r12 n9 n12 7.678
c12 n12 0 3.783f
r13 n7 n13 125.3
c13 n13 0 0.501f
r14 n3 n14 6.969
c14 n14 0 0.8031f
r15 n2 n15 79.36
c15 n15 0 7.876f
r16 n5 n16 26.42
c16 n16 0 4.472f
r17 n6 n17 30.78
c17 n17 0 3.054f
r18 n11 n18 229.7
c18 n18 0 1.587f
r19 n11 n19 10.85
c19 n19 0 4.299f
r20 n8 n20 67.29
c20 n20 0 0.9912f
r21 n5 n21 11.33
c21 n21 0 1.28f
r22 n2 n22 29.45
c22 n22 0 10.78f
r23 n10 n23 14.64
c23 n23 0 19.8f
r24 n21 n24 34.01
c24 n24 0 18.02f
r25 n23 n25 233.2
c25 n25 0 0.5181f
r26 n4 n26 367.2
c26 n26 0 1.057f
r27 n9 n27 363.1
c27 n27 0 1.647f
r28 n9 n28 66.23
c28 n28 0 1.869f
r29 n26 n29 11.97
c29 n29 0 0.7717f
r30 n1 n30 13.46
c30 n30 0 5.311f
r31 n25 n31 17.97
c31 n31 0 7.954f
r32 n28 n32 95.57
c32 n32 0 7.71f
r33 n14 n33 7.837
c33 n33 0 3.458f
r34 n10 n34 115.8
c34 n34 0 10.75f
r35 n19 n35 6.085
c35 n35 0 2.707f
r36 n28 n36 5.565
c36 n36 0 3.992f
r37 n31 n37 200.2
c37 n37 0 1.103f
r38 n15 n38 15.89
c38 n38 0 4.058f
r39 n29 n39 17.63
c39 n39 0 1.348f
r40 n28 n40 6.37
c40 n40 0 1.182f
r41 n7 n41 8.4
c41 n41 0 17.31f
r42 n11 n42 155.4
c42 n42 0 2.505f
r43 n17 n43 399.9
c43 n43 0 16.82f
r44 n8 n44 5.43
c44 n44 0 11.42f
r45 n18 n45 318.6
c45 n45 0 10.02f
r46 n30 n46 89.34
c46 n46 0 9.31f
r47 n30 n47 217.2
c47 n47 0 7.436f
r48 n31 n48 159.7
c48 n48 0 6.17f
r49 n42 n49 81.37
c49 n49 0 1.251f
r50 n41 n50 45.48
c50 n50 0 0.8623f
r51 n39 n51 320.5
c51 n51 0 0.6197f
r52 n41 n52 13.66
c52 n52 0 3.362f
r53 n47 n53 15.74
c53 n53 0 6.02f
r54 n32 n54 94.36
c54 n54 0 15.39f
r55 n27 n55 18.05
c55 n55 0 0.5876f
r56 n36 n56 109.3
c56 n56 0 3.103f
r57 n41 n57 99.42
c57 n57 0 1.318f
r58 n34 n58 35.68
c58 n58 0 0.837f
r59 n58 n59 7.407
c59 n59 0 6.583f
r60 n49 n60 26.84
c60 n60 0 0.8492f
r61 n32 n61 23.18
c61 n61 0 12.83f
r62 n61 n62 155.4
c62 n62 0 11.06f
r63 n26 n63 5.081
c63 n63 0 5.526f
r64 n56 n64 10.8
c64 n64 0 5.37f
r65 n35 n65 122.8
c65 n65 0 1.485f
r66 n39 n66 301.1
c66 n66 0 0.5003f
r67 n54 n67 63.19
c67 n67 0 18.8f
r68 n58 n68 28.83
c68 n68 0 0.8211f
r69 n59 n69 368
c69 n69 0 1.749f
r70 n64 n70 49.89
c70 n70 0 1.548f
r71 n53 n71 5.288
c71 n71 0 3.227f
r72 n39 n72 269.2
c72 n72 0 7.89f
r73 n46 n73 317
c73 n73 0 2.964f
r74 n46 n74 43.37
c74 n74 0 5.249f
r75 n71 n75 14.8
c75 n75 0 3.104f
r76 n56 n76 25.02
c76 n76 0 1.729f
r77 n41 n77 40.66
c77 n77 0 19.87f
r78 n39 n78 18.03
c78 n78 0 1.356f
r79 n42 n79 51.02
c79 n79 0 0.5105f
r80 n76 n80 7.686
c80 n80 0 13.71f
r81 n61 n81 92.61
c81 n81 0 6.191f
r82 n76 n82 91.61
c82 n82 0 6.146f
r83 n69 n83 12.4
c83 n83 0 8.414f
r84 n52 n84 6.977
c84 n84 0 5.979f
r85 n54 n85 195.3
c85 n85 0 1.555f
r86 n65 n86 233.3
c86 n86 0 0.8003f
r87 n79 n87 6.481
c87 n87 0 3.899f
r88 n55 n88 22.53
c88 n88 0 2.108f
r89 n84 n89 276
c89 n89 0 2.99f
r90 n71 n90 129.4
c90 n90 0 1.345f
r91 n82 n91 41.94
c91 n91 0 9.479f
r92 n76 n92 39.6
c92 n92 0 5.334f
r93 n53 n93 370.6
c93 n93 0 6.928f
r94 n54 n94 16.97
c94 n94 0 3.054f
r95 n93 n95 224.9
c95 n95 0 7.433f
r96 n62 n96 88.48
c96 n96 0 2.126f
r97 n92 n97 46.12
c97 n97 0 0.6692f
r98 n73 n98 69.06
c98 n98 0 1.386f
r99 n82 n99 144.2
c99 n99 0 10.11f
r100 n70 n100 25.93
c100 n100 0 13.92f
r101 n96 n101 9.452
c101 n101 0 1.244f
r102 n80 n102 29.27
c102 n102 0 4.961f
r103 n101 n103 113.6
c103 n103 0 13.09f
r104 n66 n104 91.07
c104 n104 0 1.973f
r105 n79 n105 73.09
c105 n105 0 7.89f
r106 n83 n106 116
c106 n106 0 1.396f
r107 n75 n107 197.9
c107 n107 0 2.883f
r108 n93 n108 36.43
c108 n108 0 4.122f
r109 n95 n109 6.168
c109 n109 0 0.6727f
r110 n97 n110 162.6
c110 n110 0 8.504f
r111 n81 n111 397
c111 n111 0 1.581f
r112 n92 n112 6.828
c112 n112 0 8.296f
r113 n87 n113 12.92
c113 n113 0 5.869f
r114 n82 n114 12.8
c114 n114 0 1.244f
r115 n78 n115 6.391
c115 n115 0 1.181f
r116 n76 n116 93.18
c116 n116 0 7.982f
r117 n79 n117 32.73
c117 n117 0 4.609f
r118 n99 n118 209.1
c118 n118 0 12.39f
r119 n90 n119 63.38
c119 n119 0 7.677f
r120 n100 n120 11.07
c120 n120 0 0.8863f
r121 n99 n121 73.43
c121 n121 0 10.83f
r122 n86 n122 12.53
c122 n122 0 8.444f
r123 n104 n123 36.22
c123 n123 0 0.5633f
r124 n110 n124 25.9
c124 n124 0 2.9f
r125 n97 n125 8.178
c125 n125 0 0.8545f
r126 n89 n126 110.4
c126 n126 0 5.18f
r127 n87 n127 265.6
c127 n127 0 3.184f
r128 n122 n128 59.13
c128 n128 0 0.7556f
r129 n97 n129 12.3
c129 n129 0 6.985f
r130 n94 n130 62
c130 n130 0 10.78f
r131 n122 n131 8.981
c131 n131 0 3.768f
r132 n113 n132 101.3
c132 n132 0 15.8f
r133 n128 n133 194
c133 n133 0 9.965f
r134 n133 n134 170.2
c134 n134 0 1.206f
r135 n127 n135 56.93
c135 n135 0 10.05f
r136 n97 n136 16.94
c136 n136 0 1.132f
r137 n106 n137 62.31
c137 n137 0 2.791f
r138 n122 n138 5.87
c138 n138 0 0.8968f
r139 n101 n139 6.118
c139 n139 0 8.482f
r140 n125 n140 10.91
c140 n140 0 1.71f
r141 n135 n141 21.57
c141 n141 0 4.519f
r142 n109 n142 31.65
c142 n142 0 0.6859f
r143 n113 n143 55.97
c143 n143 0 7.704f
r144 n109 n144 127.5
c144 n144 0 1.886f
r145 n110 n145 56.16
c145 n145 0 0.5466f
r146 n131 n146 36.92
c146 n146 0 2.618f
r147 n115 n147 21.35
c147 n147 0 2.772f
r148 n131 n148 126.2
c148 n148 0 3.15f
r149 n111 n149 152.8
c149 n149 0 14.32f
r150 n145 n150 9.024
c150 n150 0 7.164f
r151 n139 n151 9.639
c151 n151 0 4.153f
r152 n133 n152 175.2
c152 n152 0 0.8062f
r153 n122 n153 66.49
c153 n153 0 1.171f
r154 n136 n154 7.851
c154 n154 0 1.034f
r155 n138 n155 69.81
c155 n155 0 0.9315f
r156 n148 n156 27.79
c156 n156 0 1.244f
r157 n128 n157 41.57
c157 n157 0 0.536f
.end
