RC tree rc_27, 137 nodes, reach 3, written by tests/cases/trees/generate.py with seed 35: python3 tests/cases/trees/generate.py tests/cases/trees
vstep n0 0 1.8
rdriver n0 n1 21.1
c1 n1 0 3.479f
r2 n1 n2 13.03
c2 n2 0 1.906f
r3 n2 n3 15.62
c3 n3 0 3.095f
r4 n2 n4 8.555
c4 n4 0 16.93f
r5 n4 n5 16.17
c5 n5 0 3.735f
r6 n4 n6 12.8
c6 n6 0 3.696f
r7 n6 n7 112.1
c7 n7 0 2.344f
r8 n6 n8 28.18
c8 n8 0 1.106f
r9 n8 n9 32.3
c9 n9 0 3.024f
r10 n7 n10 183.2
c10 n10 0 3.711f
r11 n8 n11 62.52
c11 n11 0 1.398f
r12 n9 n12 24.24
c12 n12 0 8.904f
r13 n10 n13 97.69
c13 n13 0 0.7678f
r14 n11 n14 336.2
c14 n14 0 0.6882f
r15 n12 n15 7.566
c15 n15 0 2.33f
r16 n13 n16 63.56
c16 n16 0 4.184f
r17 n16 n17 8.769
c17 n17 0 7.795f
r18 n16 n18 219.2
c18 n18 0 2.097f
r19 n16 n19 20.88
c19 n19 0 1.135f
r20 n18 n20 6.207
c20 n20 0 0.9442f
r21 n18 n21 89.71
c21 n21 0 3.368f
r22 n19 n22 293.5
c22 n22 0 7.789f
r23 n21 n23 216.5
c23 n23 0 0.566f
r24 n22 n24 7.025
c24 n24 0 3.4f
r25 n22 n25 119.1
c25 n25 0 2.02f
r26 n24 n26 249
c26 n26 0 0.8972f
r27 n25 n27 32.5
c27 n27 0 0.7221f
r28 n25 n28 32.65
c28 n28 0 2.556f
r29 n26 n29 16.61
c29 n29 0 10.35f
r30 n29 n30 79.96
c30 n30 0 3.717f
r31 n28 n31 58.45
c31 n31 0 1.781f
r32 n31 n32 27.72
c32 n32 0 3.917f
r33 n30 n33 5.052
c33 n33 0 5.542f
r34 n32 n34 34.82
c34 n34 0 1.312f
r35 n34 n35 81.51
c35 n35 0 5.186f
r36 n33 n36 7.536
c36 n36 0 2.828f
r37 n35 n37 66.29
c37 n37 0 0.7554f
r38 n35 n38 12.16
c38 n38 0 5.4f
r39 n36 n39 75.62
c39 n39 0 4.313f
r40 n37 n40 180
c40 n40 0 0.5335f
r41 n39 n41 27.35
c41 n41 0 0.8105f
r42 n39 n42 33.34
c42 n42 0 4.458f
r43 n40 n43 9.01
c43 n43 0 9.307f
r44 n42 n44 77.62
c44 n44 0 2.61f
r45 n44 n45 111.9
c45 n45 0 3.319f
r46 n45 n46 61.15
c46 n46 0 2.822f
r47 n46 n47 317.1
c47 n47 0 3.22f
r48 n46 n48 229.9
c48 n48 0 13.76f
r49 n48 n49 15.12
c49 n49 0 2.851f
r50 n47 n50 20.73
c50 n50 0 5.915f
r51 n50 n51 39.18
c51 n51 0 6.217f
r52 n51 n52 17.54
c52 n52 0 8.465f
r53 n50 n53 38.03
c53 n53 0 1.966f
r54 n51 n54 15.69
c54 n54 0 7.712f
r55 n52 n55 362.1
c55 n55 0 1.854f
r56 n55 n56 164.1
c56 n56 0 7.766f
r57 n55 n57 339.3
c57 n57 0 7.399f
r58 n55 n58 196.1
c58 n58 0 14.17f
r59 n56 n59 9.566
c59 n59 0 4.995f
r60 n58 n60 135.9
c60 n60 0 8.631f
r61 n59 n61 9.349
c61 n61 0 4.318f
r62 n59 n62 26.74
c62 n62 0 1.638f
r63 n60 n63 36.84
c63 n63 0 14.28f
r64 n62 n64 19.42
c64 n64 0 1.791f
r65 n63 n65 49.78
c65 n65 0 2.979f
r66 n64 n66 55.28
c66 n66 0 1.548f
r67 n65 n67 39.16
c67 n67 0 4.464f
r68 n66 n68 6.509
c68 n68 0 1.573f
r69 n67 n69 18.6
c69 n69 0 4.731f
r70 n67 n70 389.1
c70 n70 0 1.66f
r71 n68 n71 322.3
c71 n71 0 1.413f
r72 n69 n72 304.3
c72 n72 0 2.738f
r73 n70 n73 5.968
c73 n73 0 3.084f
r74 n72 n74 10.52
c74 n74 0 12.77f
r75 n74 n75 283.1
c75 n75 0 8.146f
r76 n75 n76 35.75
c76 n76 0 6.021f
r77 n75 n77 23.8
c77 n77 0 9.687f
r78 n75 n78 288.8
c78 n78 0 7.196f
r79 n76 n79 5.27
c79 n79 0 1.301f
r80 n78 n80 99.98
c80 n80 0 1.265f
r81 n79 n81 87.01
c81 n81 0 16.03f
r82 n80 n82 101.7
c82 n82 0 2.915f
r83 n81 n83 24.88
c83 n83 0 0.5984f
r84 n83 n84 12.35
c84 n84 0 8.093f
r85 n83 n85 301.4
c85 n85 0 6.065f
r86 n83 n86 137.2
c86 n86 0 2.316f
r87 n84 n87 14.2
c87 n87 0 12.96f
r88 n86 n88 379.8
c88 n88 0 0.5206f
r89 n87 n89 37.61
c89 n89 0 3.219f
r90 n87 n90 173.5
c90 n90 0 10.36f
r91 n88 n91 146.4
c91 n91 0 6.698f
r92 n91 n92 15.58
c92 n92 0 2.447f
r93 n90 n93 20.28
c93 n93 0 3.184f
r94 n92 n94 307.2
c94 n94 0 2.424f
r95 n93 n95 283.4
c95 n95 0 5.092f
r96 n93 n96 127.8
c96 n96 0 4.294f
r97 n96 n97 11.32
c97 n97 0 7.875f
r98 n96 n98 27.91
c98 n98 0 8.092f
r99 n97 n99 5.484
c99 n99 0 6.863f
r100 n97 n100 5.716
c100 n100 0 2.492f
r101 n100 n101 16.3
c101 n101 0 5.691f
r102 n99 n102 25.02
c102 n102 0 0.7151f
r103 n101 n103 70.97
c103 n103 0 1.467f
r104 n101 n104 152.4
c104 n104 0 14.32f
r105 n102 n105 23.14
c105 n105 0 3.02f
r106 n105 n106 39.73
c106 n106 0 10.56f
r107 n104 n107 9.159
c107 n107 0 3.408f
r108 n107 n108 50.55
c108 n108 0 3.636f
r109 n107 n109 6.451
c109 n109 0 2.55f
r110 n108 n110 8.805
c110 n110 0 1.113f
r111 n108 n111 97.28
c111 n111 0 5.325f
r112 n110 n112 105.3
c112 n112 0 7.704f
r113 n111 n113 159.4
c113 n113 0 0.7858f
r114 n113 n114 21.09
c114 n114 0 1.536f
r115 n114 n115 5.512
c115 n115 0 1.672f
r116 n115 n116 87.89
c116 n116 0 12.34f
r117 n116 n117 88.73
c117 n117 0 4.782f
r118 n115 n118 9.605
c118 n118 0 0.6981f
r119 n116 n119 48.9
c119 n119 0 19.97f
r120 n117 n120 46.96
c120 n120 0 4.394f
r121 n118 n121 5.172
c121 n121 0 0.9405f
r122 n121 n122 41.59
c122 n122 0 3.392f
r123 n120 n123 89.39
c123 n123 0 0.6503f
r124 n122 n124 30.53
c124 n124 0 10.96f
r125 n123 n125 5.97
c125 n125 0 1.997f
r126 n123 n126 10.96
c126 n126 0 1.692f
r127 n125 n127 27.45
c127 n127 0 0.9382f
r128 n127 n128 218.1
c128 n128 0 14.1f
r129 n127 n129 8.071
c129 n129 0 1.55f
r130 n128 n130 6.648
c130 n130 0 1.043f
r131 n128 n131 117
c131 n131 0 1.196f
r132 n129 n132 18.04
c132 n132 0 3.665f
r133 n130 n133 45.02
c133 n133 0 0.7299f
r134 n131 n134 9.179
c134 n134 0 1.138f
r135 n133 n135 6.006
c135 n135 0 0.6377f
r136 n133 n136 86.67
c136 n136 0 8.014f
r137 n136 n137 133.4
c137 n137 0 5.585f
.end
