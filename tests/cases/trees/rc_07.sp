RC tree rc_07, 141 nodes, reach 3, written by tests/cases/trees/generate.py with seed 35: python3 tests/cases/trees/generate.py tests/cases/trees
vstep n0 0 1.8
rdriver n0 n1 212.9
c1 n1 0 15.4f
r2 n1 n2 13.37
c2 n2 0 8.097f
r3 n1 n3 49.57
c3 n3 0 0.9222f
r4 n1 n4 13.42
c4 n4 0 5.22f
r5 n2 n5 10.32
c5 n5 0 11.45f
r6 n5 n6 247.1
c6 n6 0 13.3f
r7 n4 n7 6.186
c7 n7 0 0.7397f
r8 n5 n8 204.8
c8 n8 0 0.7722f
r9 n8 n9 11.9
c9 n9 0 1.39f
r10 n8 n10 37.39
c10 n10 0 0.6666f
r11 n9 n11 11.32
c11 n11 0 1.566f
r12 n9 n12 52.21
c12 n12 0 2.377f
r13 n10 n13 10.75
c13 n13 0 2.294f
r14 n13 n14 217.5
c14 n14 0 0.6307f
r15 n13 n15 20
c15 n15 0 1.063f
r16 n14 n16 189.6
c16 n16 0 5.338f
r17 n16 n17 7.443
c17 n17 0 6.683f
r18 n17 n18 33.44
c18 n18 0 0.7751f
r19 n17 n19 17.57
c19 n19 0 13.44f
r20 n19 n20 32.96
c20 n20 0 0.8611f
r21 n19 n21 14.42
c21 n21 0 0.776f
r22 n21 n22 7.248
c22 n22 0 0.5827f
r23 n20 n23 144.7
c23 n23 0 1.635f
r24 n22 n24 51.34
c24 n24 0 13.56f
r25 n22 n25 35.36
c25 n25 0 1.594f
r26 n23 n26 306.8
c26 n26 0 5.278f
r27 n26 n27 177.4
c27 n27 0 1.168f
r28 n27 n28 15.94
c28 n28 0 2.607f
r29 n27 n29 272.4
c29 n29 0 1.575f
r30 n27 n30 15.72
c30 n30 0 2.953f
r31 n30 n31 271.5
c31 n31 0 3.163f
r32 n31 n32 59.21
c32 n32 0 1.947f
r33 n30 n33 10.9
c33 n33 0 1.365f
r34 n31 n34 28.2
c34 n34 0 18.31f
r35 n34 n35 57.04
c35 n35 0 10.49f
r36 n34 n36 46.93
c36 n36 0 0.587f
r37 n35 n37 72.35
c37 n37 0 0.7192f
r38 n36 n38 156.9
c38 n38 0 1.026f
r39 n37 n39 35.52
c39 n39 0 4.283f
r40 n38 n40 7.823
c40 n40 0 10.42f
r41 n38 n41 164.5
c41 n41 0 2.357f
r42 n40 n42 46.17
c42 n42 0 4.448f
r43 n41 n43 138.8
c43 n43 0 2.682f
r44 n41 n44 30.85
c44 n44 0 7.318f
r45 n44 n45 19.21
c45 n45 0 19.61f
r46 n43 n46 127.1
c46 n46 0 4.555f
r47 n45 n47 73.28
c47 n47 0 6.004f
r48 n47 n48 7.419
c48 n48 0 1.945f
r49 n46 n49 13.34
c49 n49 0 19.23f
r50 n48 n50 9.504
c50 n50 0 5.034f
r51 n50 n51 5.368
c51 n51 0 0.9738f
r52 n50 n52 22.3
c52 n52 0 2.8f
r53 n50 n53 5.13
c53 n53 0 1.633f
r54 n53 n54 6.185
c54 n54 0 18.86f
r55 n53 n55 116.9
c55 n55 0 5.079f
r56 n53 n56 9.62
c56 n56 0 17.02f
r57 n54 n57 19.51
c57 n57 0 18.45f
r58 n55 n58 5.271
c58 n58 0 13.02f
r59 n57 n59 67.44
c59 n59 0 0.9377f
r60 n58 n60 322.4
c60 n60 0 6.158f
r61 n60 n61 28.02
c61 n61 0 10.46f
r62 n60 n62 7.492
c62 n62 0 2.316f
r63 n62 n63 302.6
c63 n63 0 2.102f
r64 n61 n64 82.11
c64 n64 0 3.154f
r65 n62 n65 6.868
c65 n65 0 3.072f
r66 n63 n66 26.63
c66 n66 0 12.75f
r67 n66 n67 13.72
c67 n67 0 1.406f
r68 n65 n68 183
c68 n68 0 9.012f
r69 n66 n69 17.03
c69 n69 0 16.17f
r70 n67 n70 107.4
c70 n70 0 5.34f
r71 n70 n71 99.81
c71 n71 0 5.342f
r72 n71 n72 185.8
c72 n72 0 0.9292f
r73 n70 n73 170
c73 n73 0 1.937f
r74 n71 n74 307.2
c74 n74 0 1.514f
r75 n72 n75 123.7
c75 n75 0 11.63f
r76 n74 n76 28.12
c76 n76 0 2.008f
r77 n76 n77 6.179
c77 n77 0 0.6291f
r78 n76 n78 53.71
c78 n78 0 4.173f
r79 n78 n79 386.3
c79 n79 0 5.348f
r80 n77 n80 212.3
c80 n80 0 17.82f
r81 n78 n81 165.4
c81 n81 0 1.584f
r82 n79 n82 5.613
c82 n82 0 1.706f
r83 n82 n83 7.903
c83 n83 0 6.664f
r84 n83 n84 45.53
c84 n84 0 2.595f
r85 n82 n85 238.5
c85 n85 0 2.159f
r86 n83 n86 146
c86 n86 0 3.44f
r87 n85 n87 36.91
c87 n87 0 11.33f
r88 n85 n88 10.21
c88 n88 0 0.6077f
r89 n87 n89 257.3
c89 n89 0 3.572f
r90 n89 n90 5.107
c90 n90 0 10.57f
r91 n90 n91 352.6
c91 n91 0 0.555f
r92 n89 n92 89.65
c92 n92 0 0.6256f
r93 n90 n93 318.9
c93 n93 0 1.348f
r94 n92 n94 113.1
c94 n94 0 1.561f
r95 n93 n95 107.5
c95 n95 0 13.23f
r96 n94 n96 37.62
c96 n96 0 2.102f
r97 n94 n97 62.14
c97 n97 0 1.295f
r98 n96 n98 102.4
c98 n98 0 4.428f
r99 n96 n99 200.8
c99 n99 0 9.506f
r100 n98 n100 22.75
c100 n100 0 13.54f
r101 n99 n101 6.577
c101 n101 0 11.35f
r102 n101 n102 9.636
c102 n102 0 9.402f
r103 n102 n103 352.7
c103 n103 0 0.6017f
r104 n103 n104 73.13
c104 n104 0 0.7535f
r105 n103 n105 39.84
c105 n105 0 3.737f
r106 n103 n106 32.82
c106 n106 0 5.03f
r107 n104 n107 5.549
c107 n107 0 1.553f
r108 n107 n108 11.82
c108 n108 0 3.801f
r109 n106 n109 59.99
c109 n109 0 5.045f
r110 n107 n110 45.9
c110 n110 0 19.8f
r111 n108 n111 34.08
c111 n111 0 2.747f
r112 n109 n112 17.59
c112 n112 0 14.27f
r113 n111 n113 6.637
c113 n113 0 1.765f
r114 n112 n114 9.056
c114 n114 0 1.02f
r115 n113 n115 9.286
c115 n115 0 0.6441f
r116 n114 n116 10.57
c116 n116 0 0.9921f
r117 n116 n117 89.27
c117 n117 0 1.633f
r118 n116 n118 93.01
c118 n118 0 2.882f
r119 n117 n119 34.74
c119 n119 0 2.825f
r120 n117 n120 129.6
c120 n120 0 0.9508f
r121 n118 n121 23.9
c121 n121 0 2.688f
r122 n120 n122 11.62
c122 n122 0 1.043f
r123 n120 n123 37.84
c123 n123 0 17.58f
r124 n122 n124 18.26
c124 n124 0 12.95f
r125 n124 n125 127.7
c125 n125 0 3.977f
r126 n125 n126 5.344
c126 n126 0 1.414f
r127 n125 n127 230.7
c127 n127 0 3.126f
r128 n125 n128 48.93
c128 n128 0 0.9001f
r129 n127 n129 239.5
c129 n129 0 4.052f
r130 n128 n130 15.49
c130 n130 0 0.5461f
r131 n130 n131 22.09
c131 n131 0 2.094f
r132 n129 n132 289.9
c132 n132 0 1.872f
r133 n132 n133 71.75
c133 n133 0 9.164f
r134 n131 n134 5.941
c134 n134 0 6.494f
r135 n133 n135 175.8
c135 n135 0 3.522f
r136 n134 n136 98.54
c136 n136 0 1.626f
r137 n136 n137 24.49
c137 n137 0 1.078f
r138 n137 n138 274.2
c138 n138 0 0.7879f
r139 n137 n139 50.44
c139 n139 0 3.017f
r140 n138 n140 5.397
c140 n140 0 4.471f
r141 n139 n141 26.33
c141 n141 0 1.494f
.end
