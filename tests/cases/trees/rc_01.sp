RC tree rc_01, 150 nodes, reach 3, written by tests/cases/trees/generate.py with seed 35: python3 tests/cases/trees/generate.py tests/cases/trees
vstep n0 0 1.8
rdriver n0 n1 533.4
c1 n1 0 7.874f
r2 n1 n2 17.5
c2 n2 0 17.61f
r3 n1 n3 132.2
c3 n3 0 8.098f
r4 n2 n4 87.4
c4 n4 0 9.756f
r5 n4 n5 295.3
c5 n5 0 0.7143f
r6 n3 n6 328.8
c6 n6 0 0.5212f
r7 n6 n7 43.81
c7 n7 0 7.415f
r8 n6 n8 96.32
c8 n8 0 0.6048f
r9 n6 n9 366.1
c9 n9 0 0.6683f
r10 n8 n10 10.26
c10 n10 0 0.656f
r11 n9 n11 7.195
c11 n11 0 0.9049f
r12 n9 n12 95.95
c12 n12 0 0.8077f
r13 n12 n13 183.8
c13 n13 0 18.07f
r14 n12 n14 20.59
c14 n14 0 4.902f
r15 n12 n15 15.94
c15 n15 0 4.485f
r16 n14 n16 45.39
c16 n16 0 8.15f
r17 n14 n17 94.49
c17 n17 0 3.779f
r18 n15 n18 6.897
c18 n18 0 2.237f
r19 n16 n19 34.71
c19 n19 0 6.161f
r20 n18 n20 269.8
c20 n20 0 7.184f
r21 n18 n21 156.5
c21 n21 0 10.05f
r22 n19 n22 333.6
c22 n22 0 0.6702f
r23 n20 n23 320.1
c23 n23 0 0.9554f
r24 n21 n24 107.1
c24 n24 0 2.997f
r25 n24 n25 5.243
c25 n25 0 2.789f
r26 n23 n26 190.9
c26 n26 0 3.551f
r27 n26 n27 34.68
c27 n27 0 2.152f
r28 n25 n28 106.1
c28 n28 0 10.52f
r29 n28 n29 75.26
c29 n29 0 3.662f
r30 n27 n30 22.49
c30 n30 0 2.978f
r31 n29 n31 258.2
c31 n31 0 0.7182f
r32 n31 n32 7.269
c32 n32 0 3.991f
r33 n31 n33 123.3
c33 n33 0 18.7f
r34 n32 n34 5.081
c34 n34 0 13.04f
r35 n34 n35 37.44
c35 n35 0 1.186f
r36 n34 n36 95.3
c36 n36 0 3.63f
r37 n35 n37 7.941
c37 n37 0 14.27f
r38 n37 n38 19.03
c38 n38 0 1.254f
r39 n36 n39 30.44
c39 n39 0 2.771f
r40 n39 n40 5.619
c40 n40 0 4.704f
r41 n40 n41 7.861
c41 n41 0 1.638f
r42 n41 n42 7.689
c42 n42 0 17.29f
r43 n42 n43 14.71
c43 n43 0 7.412f
r44 n43 n44 339.8
c44 n44 0 8.401f
r45 n42 n45 305.2
c45 n45 0 1.082f
r46 n43 n46 15.49
c46 n46 0 1.165f
r47 n46 n47 149.3
c47 n47 0 16.52f
r48 n46 n48 139.2
c48 n48 0 0.8621f
r49 n47 n49 7.692
c49 n49 0 19.49f
r50 n49 n50 224.6
c50 n50 0 4.412f
r51 n48 n51 327.8
c51 n51 0 13.14f
r52 n51 n52 31.47
c52 n52 0 4.119f
r53 n50 n53 126.4
c53 n53 0 1.049f
r54 n52 n54 6.132
c54 n54 0 0.9352f
r55 n53 n55 20.63
c55 n55 0 19.42f
r56 n53 n56 7.15
c56 n56 0 3.989f
r57 n56 n57 39.97
c57 n57 0 4.885f
r58 n55 n58 200.6
c58 n58 0 2.422f
r59 n57 n59 15.77
c59 n59 0 0.8194f
r60 n57 n60 106.8
c60 n60 0 3.044f
r61 n59 n61 132.1
c61 n61 0 2.717f
r62 n59 n62 5.677
c62 n62 0 3.968f
r63 n60 n63 23.14
c63 n63 0 1.442f
r64 n63 n64 5.943
c64 n64 0 11.73f
r65 n63 n65 112.1
c65 n65 0 5.158f
r66 n64 n66 136.4
c66 n66 0 0.6509f
r67 n64 n67 48.93
c67 n67 0 4.074f
r68 n65 n68 6.093
c68 n68 0 1.047f
r69 n67 n69 13.77
c69 n69 0 11.12f
r70 n68 n70 390.7
c70 n70 0 0.6594f
r71 n69 n71 60.82
c71 n71 0 7.465f
r72 n70 n72 316.7
c72 n72 0 1.387f
r73 n70 n73 35.28
c73 n73 0 1.964f
r74 n73 n74 39.69
c74 n74 0 0.9621f
r75 n73 n75 243.8
c75 n75 0 1.917f
r76 n74 n76 45.48
c76 n76 0 5.42f
r77 n74 n77 130.9
c77 n77 0 1.082f
r78 n76 n78 45.25
c78 n78 0 0.5017f
r79 n76 n79 5.995
c79 n79 0 11.56f
r80 n78 n80 11.24
c80 n80 0 9.96f
r81 n79 n81 154.8
c81 n81 0 1.626f
r82 n80 n82 135.7
c82 n82 0 2.27f
r83 n81 n83 21.1
c83 n83 0 11.87f
r84 n83 n84 25.41
c84 n84 0 11.88f
r85 n82 n85 10.82
c85 n85 0 1.469f
r86 n84 n86 225.1
c86 n86 0 1.104f
r87 n84 n87 74.91
c87 n87 0 0.7543f
r88 n86 n88 11.41
c88 n88 0 0.9379f
r89 n87 n89 43.41
c89 n89 0 11.53f
r90 n88 n90 12.14
c90 n90 0 18.91f
r91 n89 n91 383.9
c91 n91 0 6.359f
r92 n90 n92 392.3
c92 n92 0 4.79f
r93 n91 n93 30.34
c93 n93 0 2.701f
r94 n93 n94 22.19
c94 n94 0 14.31f
r95 n92 n95 42.95
c95 n95 0 1.193f
r96 n95 n96 19.66
c96 n96 0 4.007f
r97 n96 n97 109.3
c97 n97 0 0.6572f
r98 n95 n98 44.98
c98 n98 0 1.928f
r99 n97 n99 60.91
c99 n99 0 9.121f
r100 n97 n100 11.78
c100 n100 0 1.255f
r101 n98 n101 24.14
c101 n101 0 4.724f
r102 n99 n102 9.656
c102 n102 0 17.14f
r103 n101 n103 37.91
c103 n103 0 0.9073f
r104 n101 n104 38.24
c104 n104 0 17.58f
r105 n104 n105 42.39
c105 n105 0 1.684f
r106 n104 n106 15.55
c106 n106 0 16.94f
r107 n106 n107 42.53
c107 n107 0 6.297f
r108 n106 n108 111.9
c108 n108 0 1.954f
r109 n108 n109 28.15
c109 n109 0 1.126f
r110 n109 n110 17.92
c110 n110 0 4.149f
r111 n110 n111 69.72
c111 n111 0 9.247f
r112 n109 n112 69.92
c112 n112 0 1.012f
r113 n112 n113 45.98
c113 n113 0 10.34f
r114 n111 n114 5.516
c114 n114 0 3.115f
r115 n112 n115 199.4
c115 n115 0 7.351f
r116 n113 n116 55.46
c116 n116 0 15.52f
r117 n116 n117 100.9
c117 n117 0 6.193f
r118 n117 n118 16.79
c118 n118 0 1.117f
r119 n117 n119 14.8
c119 n119 0 10.62f
r120 n119 n120 56.43
c120 n120 0 1.261f
r121 n120 n121 227.1
c121 n121 0 4.022f
r122 n120 n122 38.86
c122 n122 0 8.606f
r123 n121 n123 12.72
c123 n123 0 7.878f
r124 n121 n124 21.1
c124 n124 0 1.633f
r125 n123 n125 47.36
c125 n125 0 0.5895f
r126 n124 n126 41.98
c126 n126 0 7.975f
r127 n126 n127 32.41
c127 n127 0 11.94f
r128 n125 n128 312.8
c128 n128 0 4.978f
r129 n126 n129 217.7
c129 n129 0 1.811f
r130 n129 n130 71.38
c130 n130 0 7.205f
r131 n129 n131 398.3
c131 n131 0 2.197f
r132 n130 n132 8.574
c132 n132 0 5.176f
r133 n132 n133 22.34
c133 n133 0 19.4f
r134 n133 n134 73.24
c134 n134 0 5.708f
r135 n132 n135 10.2
c135 n135 0 12.35f
r136 n133 n136 44.94
c136 n136 0 0.7189f
r137 n135 n137 29.89
c137 n137 0 2.853f
r138 n136 n138 49.68
c138 n138 0 0.5398f
r139 n138 n139 227.2
c139 n139 0 15.72f
r140 n137 n140 6.145
c140 n140 0 0.7865f
r141 n138 n141 243
c141 n141 0 2.713f
r142 n141 n142 8.271
c142 n142 0 4.636f
r143 n142 n143 31.9
c143 n143 0 1.281f
r144 n141 n144 108.4
c144 n144 0 3.87f
r145 n142 n145 119
c145 n145 0 18.01f
r146 n143 n146 79.74
c146 n146 0 10.88f
r147 n145 n147 116.2
c147 n147 0 0.5312f
r148 n147 n148 84.6
c148 n148 0 1.246f
r149 n147 n149 80.96
c149 n149 0 3.852f
r150 n149 n150 130.1
c150 n150 0 0.5151f
.end
