RLC tree rlc_14, 148 nodes, reach 10, written by tests/cases/trees/generate.py with seed 35: python3 tests/cases/trees/generate.py tests/cases/trees
vstep n0 0 1.8
rdriver n0 n1 1892
c1 n1 0 4.833f
r2 n1 m2 2.161
l2 m2 n2 0.2343n
c2 n2 0 7.358f
r3 n1 m3 12.31
l3 m3 n3 0.2295n
c3 n3 0 2.323f
r4 n1 m4 60.38
l4 m4 n4 0.2285n
c4 n4 0 16.06f
r5 n1 m5 7.147
l5 m5 n5 0.4105n
c5 n5 0 3.918f
r6 n5 m6 22.23
l6 m6 n6 0.1767n
c6 n6 0 16.64f
r7 n2 m7 133.4
l7 m7 n7 1.184n
c7 n7 0 12.04f
r8 n7 m8 45.12
l8 m8 n8 0.2346n
c8 n8 0 1.152f
r9 n2 m9 15.97
l9 m9 n9 0.6761n
c9 n9 0 11.99f
r10 n1 m10 94.53
l10 m10 n10 0.295n
c10 n10 0 2.557f
r11 n6 m11 91.59
l11 m11 n11 1.169n
c11 n11 0 0.505f
r12 n8 m12 5.475
l12 m12 n12 1.032n
c12 n12 0 1.605f
r13 n10 m13 16.87
l13 m13 n13 1.672n
c13 n13 0 6.406f
r14 n8 m14 3.35
l14 m14 n14 1.501n
c14 n14 0 5.995f
r15 n11 m15 2.159
l15 m15 n15 0.1842n
c15 n15 0 2.042f
r16 n11 m16 2.436
l16 m16 n16 0.2686n
c16 n16 0 6.648f
r17 n10 m17 4.506
l17 m17 n17 0.1972n
c17 n17 0 1.661f
r18 n13 m18 45.94
l18 m18 n18 0.1419n
c18 n18 0 12.54f
r19 n13 m19 25.66
l19 m19 n19 0.1374n
c19 n19 0 0.926f
r20 n12 m20 5.557
l20 m20 n20 0.2078n
c20 n20 0 1.682f
r21 n17 m21 40.2
l21 m21 n21 0.3128n
c21 n21 0 2.962f
r22 n19 m22 99.03
l22 m22 n22 0.1933n
c22 n22 0 2.201f
r23 n19 m23 11.96
l23 m23 n23 0.1055n
c23 n23 0 1.581f
r24 n15 m24 7.748
l24 m24 n24 0.4097n
c24 n24 0 13.93f
r25 n18 m25 20.41
l25 m25 n25 0.1083n
c25 n25 0 7.396f
r26 n20 m26 115.4
l26 m26 n26 0.2588n
c26 n26 0 2.448f
r27 n26 m27 112.8
l27 m27 n27 0.2245n
c27 n27 0 11.02f
r28 n25 m28 29.21
l28 m28 n28 0.4918n
c28 n28 0 7.018f
r29 n25 m29 26.52
l29 m29 n29 0.4109n
c29 n29 0 7.659f
r30 n24 m30 7.956
l30 m30 n30 0.833n
c30 n30 0 19.94f
r31 n22 m31 3.365
l31 m31 n31 0.206n
c31 n31 0 13.59f
r32 n28 m32 5.763
l32 m32 n32 1.207n
c32 n32 0 5.594f
r33 n27 m33 10.1
l33 m33 n33 0.4148n
c33 n33 0 0.6197f
r34 n24 m34 38.05
l34 m34 n34 0.9965n
c34 n34 0 6.504f
r35 n30 m35 139.7
l35 m35 n35 0.2449n
c35 n35 0 14.35f
r36 n29 m36 4.544
l36 m36 n36 1.148n
c36 n36 0 0.7718f
r37 n31 m37 77.3
l37 m37 n37 0.4728n
c37 n37 0 0.7828f
r38 n36 m38 79.91
l38 m38 n38 0.1896n
c38 n38 0 1.695f
r39 n38 m39 26.02
l39 m39 n39 1.217n
c39 n39 0 6.719f
r40 n30 m40 7.314
l40 m40 n40 0.1679n
c40 n40 0 1.462f
r41 n33 m41 17.76
l41 m41 n41 1.525n
c41 n41 0 1.198f
r42 n34 m42 97.18
l42 m42 n42 0.2494n
c42 n42 0 0.5108f
r43 n35 m43 6.743
l43 m43 n43 0.4529n
c43 n43 0 2.13f
r44 n41 m44 80.21
l44 m44 n44 0.1101n
c44 n44 0 2.447f
r45 n36 m45 7.598
l45 m45 n45 1.365n
c45 n45 0 0.8048f
r46 n45 m46 7.459
l46 m46 n46 1.153n
c46 n46 0 12.19f
r47 n39 m47 5.759
l47 m47 n47 0.1219n
c47 n47 0 1.828f
r48 n45 m48 3.652
l48 m48 n48 0.3905n
c48 n48 0 0.9618f
r49 n46 m49 3.531
l49 m49 n49 0.6812n
c49 n49 0 6.359f
r50 n46 m50 4.05
l50 m50 n50 0.8604n
c50 n50 0 18.64f
r51 n49 m51 10.2
l51 m51 n51 0.2726n
c51 n51 0 2.139f
r52 n47 m52 9.541
l52 m52 n52 0.1721n
c52 n52 0 1.767f
r53 n49 m53 145.1
l53 m53 n53 0.9207n
c53 n53 0 0.7239f
r54 n47 m54 15.07
l54 m54 n54 1.075n
c54 n54 0 15.48f
r55 n50 m55 19.69
l55 m55 n55 0.8167n
c55 n55 0 7.975f
r56 n52 m56 2.906
l56 m56 n56 0.1729n
c56 n56 0 5.113f
r57 n53 m57 102.2
l57 m57 n57 0.3396n
c57 n57 0 1.716f
r58 n48 m58 11.22
l58 m58 n58 0.8568n
c58 n58 0 7.509f
r59 n53 m59 35.05
l59 m59 n59 0.424n
c59 n59 0 5.173f
r60 n51 m60 3.043
l60 m60 n60 0.8806n
c60 n60 0 0.8499f
r61 n57 m61 113.5
l61 m61 n61 0.6061n
c61 n61 0 2.13f
r62 n57 m62 2.821
l62 m62 n62 0.7979n
c62 n62 0 4.638f
r63 n59 m63 2.051
l63 m63 n63 0.1511n
c63 n63 0 0.5275f
r64 n54 m64 3.721
l64 m64 n64 0.3589n
c64 n64 0 9.554f
r65 n59 m65 14.56
l65 m65 n65 0.1216n
c65 n65 0 4.836f
r66 n60 m66 15.87
l66 m66 n66 0.1478n
c66 n66 0 13.78f
r67 n64 m67 56.74
l67 m67 n67 1.172n
c67 n67 0 5.56f
r68 n66 m68 5.109
l68 m68 n68 0.5334n
c68 n68 0 11.59f
r69 n67 m69 108.7
l69 m69 n69 0.4915n
c69 n69 0 4.715f
r70 n64 m70 17.34
l70 m70 n70 1.354n
c70 n70 0 3.657f
r71 n61 m71 126
l71 m71 n71 1.597n
c71 n71 0 3.143f
r72 n62 m72 13.79
l72 m72 n72 0.121n
c72 n72 0 9.13f
r73 n69 m73 17.49
l73 m73 n73 0.3014n
c73 n73 0 2.171f
r74 n67 m74 23.75
l74 m74 n74 0.7198n
c74 n74 0 2.104f
r75 n66 m75 17.4
l75 m75 n75 0.2042n
c75 n75 0 2.47f
r76 n75 m76 3.613
l76 m76 n76 1.812n
c76 n76 0 1.219f
r77 n76 m77 2.779
l77 m77 n77 0.2902n
c77 n77 0 1.251f
r78 n68 m78 3.769
l78 m78 n78 0.1526n
c78 n78 0 0.506f
r79 n69 m79 16.45
l79 m79 n79 0.2632n
c79 n79 0 1.991f
r80 n70 m80 4.132
l80 m80 n80 0.3098n
c80 n80 0 10.14f
r81 n75 m81 15.85
l81 m81 n81 0.9182n
c81 n81 0 7.245f
r82 n80 m82 24.28
l82 m82 n82 1.725n
c82 n82 0 1.896f
r83 n73 m83 14.26
l83 m83 n83 0.1038n
c83 n83 0 2.404f
r84 n75 m84 43.98
l84 m84 n84 1.035n
c84 n84 0 3.286f
r85 n75 m85 12.49
l85 m85 n85 0.1192n
c85 n85 0 2.201f
r86 n78 m86 13.57
l86 m86 n86 0.1293n
c86 n86 0 2.132f
r87 n86 m87 146.8
l87 m87 n87 0.5909n
c87 n87 0 1.924f
r88 n78 m88 2.426
l88 m88 n88 0.1408n
c88 n88 0 5.265f
r89 n87 m89 10.18
l89 m89 n89 1.066n
c89 n89 0 2.321f
r90 n84 m90 14.99
l90 m90 n90 0.544n
c90 n90 0 1.085f
r91 n81 m91 6.271
l91 m91 n91 0.1122n
c91 n91 0 13.48f
r92 n90 m92 26.43
l92 m92 n92 0.1078n
c92 n92 0 0.6612f
r93 n87 m93 2.427
l93 m93 n93 1.029n
c93 n93 0 2.379f
r94 n92 m94 4.883
l94 m94 n94 1.167n
c94 n94 0 2.044f
r95 n88 m95 9.037
l95 m95 n95 0.1607n
c95 n95 0 0.8609f
r96 n92 m96 15.48
l96 m96 n96 0.7682n
c96 n96 0 1.922f
r97 n91 m97 79.86
l97 m97 n97 0.1577n
c97 n97 0 1.67f
r98 n94 m98 4.9
l98 m98 n98 0.8169n
c98 n98 0 0.9f
r99 n97 m99 12.2
l99 m99 n99 0.1914n
c99 n99 0 0.5138f
r100 n91 m100 16.45
l100 m100 n100 0.6952n
c100 n100 0 1.339f
r101 n97 m101 21.8
l101 m101 n101 1.791n
c101 n101 0 1.165f
r102 n100 m102 3.27
l102 m102 n102 0.4533n
c102 n102 0 5.519f
r103 n93 m103 7.537
l103 m103 n103 1.644n
c103 n103 0 1.211f
r104 n98 m104 4.167
l104 m104 n104 0.2703n
c104 n104 0 7.687f
r105 n97 m105 3.306
l105 m105 n105 0.322n
c105 n105 0 3.98f
r106 n103 m106 9.809
l106 m106 n106 0.1254n
c106 n106 0 0.8866f
r107 n99 m107 28.97
l107 m107 n107 0.8758n
c107 n107 0 19.31f
r108 n99 m108 25.27
l108 m108 n108 0.4615n
c108 n108 0 14.64f
r109 n105 m109 56.6
l109 m109 n109 0.1653n
c109 n109 0 18.01f
r110 n107 m110 26.79
l110 m110 n110 0.2674n
c110 n110 0 1.305f
r111 n103 m111 11.86
l111 m111 n111 0.122n
c111 n111 0 1.841f
r112 n102 m112 4.324
l112 m112 n112 0.4125n
c112 n112 0 3.977f
r113 n110 m113 5.805
l113 m113 n113 1.149n
c113 n113 0 15.2f
r114 n112 m114 34.02
l114 m114 n114 1.06n
c114 n114 0 7.624f
r115 n105 m115 56.73
l115 m115 n115 0.5952n
c115 n115 0 3.202f
r116 n107 m116 3.283
l116 m116 n116 0.2782n
c116 n116 0 8.716f
r117 n110 m117 83.8
l117 m117 n117 1.682n
c117 n117 0 2.579f
r118 n117 m118 11.53
l118 m118 n118 0.1182n
c118 n118 0 1.536f
r119 n112 m119 13.12
l119 m119 n119 1.062n
c119 n119 0 9.311f
r120 n118 m120 34.01
l120 m120 n120 0.3446n
c120 n120 0 5.403f
r121 n120 m121 73.59
l121 m121 n121 1.332n
c121 n121 0 1.888f
r122 n119 m122 59.46
l122 m122 n122 0.4877n
c122 n122 0 1.106f
r123 n119 m123 3.524
l123 m123 n123 0.1386n
c123 n123 0 2.008f
r124 n115 m124 72.44
l124 m124 n124 0.7959n
c124 n124 0 3.66f
r125 n116 m125 24.82
l125 m125 n125 0.1128n
c125 n125 0 2.384f
r126 n120 m126 13.77
l126 m126 n126 1.898n
c126 n126 0 1.288f
r127 n119 m127 2.094
l127 m127 n127 1.997n
c127 n127 0 3.78f
r128 n124 m128 144.4
l128 m128 n128 0.205n
c128 n128 0 1.125f
r129 n128 m129 105.9
l129 m129 n129 1.161n
c129 n129 0 0.91f
r130 n120 m130 5.721
l130 m130 n130 0.2676n
c130 n130 0 2.215f
r131 n127 m131 42.5
l131 m131 n131 0.7312n
c131 n131 0 11.03f
r132 n128 m132 63.74
l132 m132 n132 0.1028n
c132 n132 0 5.108f
r133 n130 m133 69.17
l133 m133 n133 0.6983n
c133 n133 0 16.16f
r134 n129 m134 34.35
l134 m134 n134 0.5017n
c134 n134 0 7.974f
r135 n133 m135 30.82
l135 m135 n135 1.625n
c135 n135 0 2.101f
r136 n135 m136 2.611
l136 m136 n136 0.3877n
c136 n136 0 1.869f
r137 n130 m137 47.37
l137 m137 n137 1.469n
c137 n137 0 2.604f
r138 n130 m138 3.913
l138 m138 n138 0.3136n
c138 n138 0 5.283f
r139 n134 m139 2.522
l139 m139 n139 0.1506n
c139 n139 0 1.733f
r140 n133 m140 137.7
l140 m140 n140 0.4932n
c140 n140 0 0.6357f
r141 n135 m141 103.5
l141 m141 n141 0.3477n
c141 n141 0 8.281f
r142 n138 m142 6.28
l142 m142 n142 0.7658n
c142 n142 0 4.579f
r143 n134 m143 46.83
l143 m143 n143 0.3758n
c143 n143 0 0.8126f
r144 n140 m144 11.83
l144 m144 n144 0.8321n
c144 n144 0 3.649f
r145 n140 m145 19.77
l145 m145 n145 1.105n
c145 n145 0 3.412f
r146 n139 m146 83.93
l146 m146 n146 0.1242n
c146 n146 0 8.502f
r147 n137 m147 91.41
l147 m147 n147 0.8412n
c147 n147 0 6.299f
r148 n146 m148 142.1
l148 m148 n148 0.1595n
c148 n148 0 0.7408f
.end
