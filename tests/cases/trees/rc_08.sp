RC tree rc_08, 137 nodes, reach 137, written by tests/cases/trees/generate.py with seed 35: python3 tests/cases/trees/generate.py tests/cases/trees
vstep n0 0 1.8
rdriver n0 n1 25.47
c1 n1 0 14.43f
r2 n1 n2 252.6
c2 n2 0 3.529f
r3 n1 n3 69.45
c3 n3 0 12.1f
r4 n2 n4 8.072
c4 n4 0 1.301f
r5 n1 n5 21.67
c5 n5 0 4.663f
r6 n3 n6 13.89
c6 n6 0 7.208f
r7 n2 n7 7.59
c7 n7 0 2.078f
r8 n5 n8 229.5
c8 n8 0 11.63f
r9 n7 n9 142.4
c9 n9 0 7.682f
r10 n4 n10 24.89
c10 n10 0 0.7697f
r11 n10 n11 39.42
c11 n11 0 2.117f
r12 n11 n12 15.93
c12 n12 0 2.97f
r13 n4 n13 197.5
c13 n13 0 6.389f
r14 n7 n14 24.8
c14 n14 0 0.5002f
r15 n10 n15 7.554
c15 n15 0 14.49f
r16 n9 n16 42.11
c16 n16 0 1.858f
r17 n11 n17 208.3
c17 n17 0 3.535f
r18 n11 n18 381.7
c18 n18 0 19.27f
r19 n7 n19 5.33
c19 n19 0 0.7817f
r20 n15 n20 88.02
c20 n20 0 4.852f
r21 n16 n21 8.625
c21 n21 0 9.657f
r22 n4 n22 163.9
c22 n22 0 7.09f
r23 n3 n23 20.24
c23 n23 0 1.406f
r24 n4 n24 272.7
c24 n24 0 0.5616f
r25 n4 n25 15.95
c25 n25 0 7.718f
r26 n7 n26 71.18
c26 n26 0 10.35f
r27 n3 n27 79.25
c27 n27 0 6.739f
r28 n3 n28 8.882
c28 n28 0 15.73f
r29 n26 n29 168.7
c29 n29 0 0.7322f
r30 n11 n30 144.1
c30 n30 0 15.04f
r31 n6 n31 34.55
c31 n31 0 5.367f
r32 n24 n32 110.1
c32 n32 0 6.156f
r33 n6 n33 58.33
c33 n33 0 3.637f
r34 n13 n34 25.82
c34 n34 0 6.42f
r35 n7 n35 11.38
c35 n35 0 7f
r36 n17 n36 5.5
c36 n36 0 1.659f
r37 n5 n37 224.1
c37 n37 0 0.7529f
r38 n35 n38 14.8
c38 n38 0 5f
r39 n2 n39 10.98
c39 n39 0 1.219f
r40 n23 n40 49.01
c40 n40 0 6.334f
r41 n4 n41 6.901
c41 n41 0 6.196f
r42 n14 n42 83.88
c42 n42 0 0.5765f
r43 n34 n43 89.19
c43 n43 0 0.7743f
r44 n4 n44 44.43
c44 n44 0 1.117f
r45 n23 n45 13.31
c45 n45 0 2.808f
r46 n32 n46 52.02
c46 n46 0 1.631f
r47 n35 n47 70.21
c47 n47 0 3.044f
r48 n36 n48 22.72
c48 n48 0 0.855f
r49 n30 n49 126.8
c49 n49 0 10.23f
r50 n22 n50 34.36
c50 n50 0 0.8674f
r51 n34 n51 308.3
c51 n51 0 1.008f
r52 n14 n52 184.9
c52 n52 0 0.7632f
r53 n45 n53 67.4
c53 n53 0 6.354f
r54 n53 n54 6.545
c54 n54 0 10.55f
r55 n52 n55 137.4
c55 n55 0 10.33f
r56 n31 n56 41.1
c56 n56 0 16.18f
r57 n34 n57 9.076
c57 n57 0 15.64f
r58 n55 n58 30.72
c58 n58 0 5.026f
r59 n25 n59 180.4
c59 n59 0 4.437f
r60 n50 n60 93.87
c60 n60 0 1.02f
r61 n10 n61 79.4
c61 n61 0 18.69f
r62 n15 n62 38.7
c62 n62 0 15.2f
r63 n44 n63 12.37
c63 n63 0 0.8468f
r64 n29 n64 8.039
c64 n64 0 17.9f
r65 n19 n65 9.165
c65 n65 0 10.14f
r66 n15 n66 76.19
c66 n66 0 0.5217f
r67 n19 n67 87.37
c67 n67 0 11.16f
r68 n22 n68 24.1
c68 n68 0 0.8902f
r69 n8 n69 12.65
c69 n69 0 1.323f
r70 n31 n70 32.38
c70 n70 0 5.567f
r71 n26 n71 101
c71 n71 0 0.662f
r72 n43 n72 148.4
c72 n72 0 12.97f
r73 n43 n73 146.6
c73 n73 0 13.02f
r74 n66 n74 29.81
c74 n74 0 0.9398f
r75 n36 n75 12.74
c75 n75 0 1.159f
r76 n7 n76 292.3
c76 n76 0 14.85f
r77 n34 n77 51.23
c77 n77 0 2.273f
r78 n10 n78 5.346
c78 n78 0 5.13f
r79 n4 n79 144.5
c79 n79 0 0.5293f
r80 n60 n80 13.3
c80 n80 0 1.052f
r81 n37 n81 354.1
c81 n81 0 10.54f
r82 n13 n82 46.28
c82 n82 0 6.916f
r83 n55 n83 75.02
c83 n83 0 7.578f
r84 n34 n84 167.2
c84 n84 0 3.521f
r85 n22 n85 28.75
c85 n85 0 0.632f
r86 n75 n86 15.39
c86 n86 0 7.834f
r87 n79 n87 45.38
c87 n87 0 1.203f
r88 n83 n88 301.6
c88 n88 0 0.6895f
r89 n19 n89 61.37
c89 n89 0 8.597f
r90 n22 n90 221.9
c90 n90 0 7.745f
r91 n66 n91 86.81
c91 n91 0 2.033f
r92 n5 n92 6.981
c92 n92 0 7.222f
r93 n20 n93 51.39
c93 n93 0 0.5318f
r94 n54 n94 37.21
c94 n94 0 5.757f
r95 n88 n95 17.62
c95 n95 0 4.127f
r96 n20 n96 122.2
c96 n96 0 0.7111f
r97 n90 n97 89.03
c97 n97 0 1.972f
r98 n33 n98 81.76
c98 n98 0 1.132f
r99 n41 n99 8.018
c99 n99 0 1.765f
r100 n64 n100 6.931
c100 n100 0 2.985f
r101 n32 n101 9.351
c101 n101 0 4.021f
r102 n30 n102 14.55
c102 n102 0 18.57f
r103 n10 n103 34.47
c103 n103 0 2.039f
r104 n91 n104 86.96
c104 n104 0 14.5f
r105 n38 n105 105.5
c105 n105 0 2.05f
r106 n6 n106 84.09
c106 n106 0 1.668f
r107 n34 n107 5.559
c107 n107 0 2.253f
r108 n56 n108 21.45
c108 n108 0 9.38f
r109 n10 n109 13.71
c109 n109 0 3.349f
r110 n101 n110 9.773
c110 n110 0 2.338f
r111 n58 n111 15.14
c111 n111 0 0.8955f
r112 n76 n112 285
c112 n112 0 8.287f
r113 n108 n113 90.06
c113 n113 0 18.53f
r114 n22 n114 5.365
c114 n114 0 1.009f
r115 n3 n115 74.19
c115 n115 0 1.11f
r116 n29 n116 43.84
c116 n116 0 1.491f
r117 n85 n117 85.5
c117 n117 0 11.61f
r118 n71 n118 68.93
c118 n118 0 3.556f
r119 n22 n119 103.2
c119 n119 0 1.987f
r120 n62 n120 14.37
c120 n120 0 1.529f
r121 n64 n121 21.63
c121 n121 0 0.9839f
r122 n33 n122 17.76
c122 n122 0 0.9477f
r123 n40 n123 322.2
c123 n123 0 0.6646f
r124 n111 n124 14.11
c124 n124 0 1.035f
r125 n32 n125 113.4
c125 n125 0 1.319f
r126 n7 n126 8.039
c126 n126 0 0.9916f
r127 n121 n127 121.1
c127 n127 0 4.153f
r128 n29 n128 76.61
c128 n128 0 1.723f
r129 n126 n129 15.03
c129 n129 0 3.959f
r130 n101 n130 34.16
c130 n130 0 10.9f
r131 n116 n131 12.29
c131 n131 0 6.981f
r132 n14 n132 5.887
c132 n132 0 1.136f
r133 n37 n133 22.17
c133 n133 0 0.6583f
r134 n52 n134 27.8
c134 n134 0 8.725f
r135 n36 n135 37.25
c135 n135 0 6.006f
r136 n52 n136 167.9
c136 n136 0 11.53f
r137 n100 n137 13.22
c137 n137 0 4.992f
.end
