RC tree rc_17, 145 nodes, reach 3, written by tests/cases/trees/generate.py with seed 35: python3 tests/cases/trees/generate.py tests/cases/trees
vstep n0 0 1.8
rdriver n0 n1 119.9
c1 n1 0 5.035f
r2 n1 n2 171.4
c2 n2 0 1.36f
r3 n2 n3 179.1
c3 n3 0 0.9039f
r4 n3 n4 19.64
c4 n4 0 6.552f
r5 n4 n5 25.58
c5 n5 0 0.5834f
r6 n3 n6 177.1
c6 n6 0 2.211f
r7 n6 n7 27.51
c7 n7 0 2.446f
r8 n7 n8 109.5
c8 n8 0 6.137f
r9 n6 n9 195.7
c9 n9 0 9.472f
r10 n9 n10 107.3
c10 n10 0 0.9792f
r11 n10 n11 29.69
c11 n11 0 6.226f
r12 n10 n12 119.1
c12 n12 0 0.8179f
r13 n11 n13 13.29
c13 n13 0 14.77f
r14 n13 n14 23.5
c14 n14 0 6.584f
r15 n12 n15 14.97
c15 n15 0 15.17f
r16 n15 n16 301.3
c16 n16 0 2.139f
r17 n16 n17 171.7
c17 n17 0 2.468f
r18 n17 n18 125.4
c18 n18 0 6.909f
r19 n18 n19 23.39
c19 n19 0 0.6487f
r20 n18 n20 19.37
c20 n20 0 0.5388f
r21 n18 n21 29.87
c21 n21 0 0.624f
r22 n21 n22 26.58
c22 n22 0 1.872f
r23 n20 n23 53.43
c23 n23 0 6.857f
r24 n23 n24 13.11
c24 n24 0 1.774f
r25 n24 n25 27.9
c25 n25 0 0.7175f
r26 n25 n26 5.397
c26 n26 0 2.822f
r27 n24 n27 377.9
c27 n27 0 0.9367f
r28 n26 n28 8.954
c28 n28 0 8.84f
r29 n27 n29 81.12
c29 n29 0 9.607f
r30 n28 n30 68.27
c30 n30 0 18.75f
r31 n29 n31 95.24
c31 n31 0 1.227f
r32 n29 n32 141.8
c32 n32 0 2.564f
r33 n32 n33 24.33
c33 n33 0 0.6457f
r34 n31 n34 32.84
c34 n34 0 19.42f
r35 n34 n35 6.024
c35 n35 0 3.447f
r36 n33 n36 323.5
c36 n36 0 0.9857f
r37 n36 n37 61.4
c37 n37 0 1.573f
r38 n37 n38 74.72
c38 n38 0 1.641f
r39 n38 n39 99.43
c39 n39 0 1.103f
r40 n37 n40 22.1
c40 n40 0 10f
r41 n39 n41 5.14
c41 n41 0 2.211f
r42 n39 n42 307.5
c42 n42 0 14.56f
r43 n42 n43 5.761
c43 n43 0 7.14f
r44 n43 n44 28.17
c44 n44 0 0.5255f
r45 n42 n45 9.089
c45 n45 0 2.951f
r46 n45 n46 32.8
c46 n46 0 1.46f
r47 n45 n47 8.46
c47 n47 0 4.999f
r48 n47 n48 349
c48 n48 0 1.429f
r49 n46 n49 22.08
c49 n49 0 7.753f
r50 n47 n50 26.78
c50 n50 0 3.4f
r51 n49 n51 5.8
c51 n51 0 2.544f
r52 n51 n52 56
c52 n52 0 0.6495f
r53 n51 n53 14.88
c53 n53 0 8.44f
r54 n51 n54 5.641
c54 n54 0 1.037f
r55 n52 n55 62.8
c55 n55 0 1.026f
r56 n55 n56 324.1
c56 n56 0 11.16f
r57 n54 n57 19.72
c57 n57 0 7.872f
r58 n55 n58 28.29
c58 n58 0 4.749f
r59 n57 n59 13.35
c59 n59 0 0.7618f
r60 n59 n60 316.8
c60 n60 0 0.6782f
r61 n60 n61 9.759
c61 n61 0 2.421f
r62 n59 n62 118.6
c62 n62 0 2.912f
r63 n61 n63 6.47
c63 n63 0 2.262f
r64 n62 n64 10.24
c64 n64 0 18.66f
r65 n62 n65 89.88
c65 n65 0 4.627f
r66 n64 n66 180.2
c66 n66 0 1.551f
r67 n65 n67 372.2
c67 n67 0 0.9429f
r68 n66 n68 40.27
c68 n68 0 2.939f
r69 n68 n69 391.5
c69 n69 0 2.833f
r70 n67 n70 116.2
c70 n70 0 1.396f
r71 n70 n71 389.1
c71 n71 0 4.513f
r72 n71 n72 27.54
c72 n72 0 2.354f
r73 n70 n73 125.1
c73 n73 0 1.338f
r74 n71 n74 12.97
c74 n74 0 0.8077f
r75 n74 n75 215.1
c75 n75 0 3.989f
r76 n75 n76 191.7
c76 n76 0 0.9366f
r77 n74 n77 30.18
c77 n77 0 6.054f
r78 n77 n78 22.54
c78 n78 0 7.399f
r79 n78 n79 45.1
c79 n79 0 17.68f
r80 n79 n80 28.34
c80 n80 0 0.9695f
r81 n80 n81 11.66
c81 n81 0 8.697f
r82 n79 n82 9.796
c82 n82 0 4.591f
r83 n81 n83 80.85
c83 n83 0 16.19f
r84 n81 n84 18.02
c84 n84 0 8.617f
r85 n84 n85 87.48
c85 n85 0 0.637f
r86 n85 n86 103.8
c86 n86 0 4.292f
r87 n86 n87 9.355
c87 n87 0 6.352f
r88 n86 n88 11.2
c88 n88 0 1.046f
r89 n86 n89 172.1
c89 n89 0 11.78f
r90 n87 n90 12.76
c90 n90 0 5.357f
r91 n90 n91 24.92
c91 n91 0 2.467f
r92 n90 n92 21.47
c92 n92 0 7.321f
r93 n91 n93 7.05
c93 n93 0 0.5882f
r94 n92 n94 30.45
c94 n94 0 1.417f
r95 n94 n95 109.5
c95 n95 0 0.7992f
r96 n94 n96 193.6
c96 n96 0 7.354f
r97 n94 n97 6.241
c97 n97 0 1.306f
r98 n96 n98 18.52
c98 n98 0 3.975f
r99 n97 n99 141.5
c99 n99 0 0.7228f
r100 n99 n100 29.35
c100 n100 0 0.7361f
r101 n98 n101 84.11
c101 n101 0 9.821f
r102 n100 n102 16.48
c102 n102 0 0.9049f
r103 n102 n103 285.9
c103 n103 0 1.369f
r104 n103 n104 93.43
c104 n104 0 7.546f
r105 n104 n105 15.06
c105 n105 0 13.26f
r106 n103 n106 275.5
c106 n106 0 7.178f
r107 n104 n107 128.6
c107 n107 0 4.281f
r108 n107 n108 27.58
c108 n108 0 0.8369f
r109 n106 n109 124.8
c109 n109 0 4.919f
r110 n107 n110 16.57
c110 n110 0 7.121f
r111 n108 n111 5.513
c111 n111 0 3.846f
r112 n109 n112 20.82
c112 n112 0 0.9182f
r113 n110 n113 101.9
c113 n113 0 15.14f
r114 n112 n114 8.731
c114 n114 0 2.608f
r115 n113 n115 27.28
c115 n115 0 3.507f
r116 n114 n116 8.208
c116 n116 0 0.9032f
r117 n114 n117 76.16
c117 n117 0 3.259f
r118 n115 n118 112
c118 n118 0 3.405f
r119 n118 n119 5.873
c119 n119 0 7.614f
r120 n118 n120 11.3
c120 n120 0 0.6064f
r121 n120 n121 34.99
c121 n121 0 0.8326f
r122 n119 n122 49.25
c122 n122 0 3.777f
r123 n122 n123 20.51
c123 n123 0 1.043f
r124 n121 n124 27.78
c124 n124 0 3.096f
r125 n123 n125 14.67
c125 n125 0 0.8269f
r126 n123 n126 106.1
c126 n126 0 12.23f
r127 n125 n127 6.106
c127 n127 0 2.778f
r128 n127 n128 27.52
c128 n128 0 10.26f
r129 n128 n129 32.08
c129 n129 0 1.986f
r130 n129 n130 24.32
c130 n130 0 17.28f
r131 n128 n131 8.433
c131 n131 0 6.56f
r132 n131 n132 22.76
c132 n132 0 7.268f
r133 n131 n133 145.9
c133 n133 0 1.81f
r134 n133 n134 68.9
c134 n134 0 3.516f
r135 n132 n135 186
c135 n135 0 5.861f
r136 n134 n136 31.5
c136 n136 0 0.537f
r137 n134 n137 5.067
c137 n137 0 2.65f
r138 n136 n138 47.05
c138 n138 0 13.05f
r139 n137 n139 8.624
c139 n139 0 3.122f
r140 n139 n140 48.2
c140 n140 0 2.138f
r141 n139 n141 13.52
c141 n141 0 7.272f
r142 n140 n142 53.41
c142 n142 0 12.2f
r143 n142 n143 147.8
c143 n143 0 9.905f
r144 n143 n144 16.99
c144 n144 0 8.81f
r145 n143 n145 175.1
c145 n145 0 6.898f
.end
