RLC tree rlc_01, 174 nodes, reach 174, written by tests/cases/trees/generate.py with seed 35: python3 tests/cases/trees/generate.py tests/cases/trees
vstep n0 0 1.8
rdriver n0 n1 709.1
c1 n1 0 11.75f
r2 n1 m2 13.71
l2 m2 n2 1.01n
c2 n2 0 0.5096f
r3 n2 m3 124.2
l3 m3 n3 1.095n
c3 n3 0 12.54f
r4 n1 m4 2.91
l4 m4 n4 0.119n
c4 n4 0 3.11f
r5 n3 m5 84.4
l5 m5 n5 1.535n
c5 n5 0 1.703f
r6 n4 m6 6.651
l6 m6 n6 0.2115n
c6 n6 0 1.033f
r7 n4 m7 67.69
l7 m7 n7 0.7224n
c7 n7 0 9.649f
r8 n1 m8 6.778
l8 m8 n8 0.309n
c8 n8 0 16.6f
r9 n3 m9 8.317
l9 m9 n9 0.3776n
c9 n9 0 2.466f
r10 n1 m10 45.99
l10 m10 n10 0.1497n
c10 n10 0 3.245f
r11 n3 m11 2.6
l11 m11 n11 1.337n
c11 n11 0 19.76f
r12 n11 m12 73.7
l12 m12 n12 0.8908n
c12 n12 0 5.923f
r13 n8 m13 2.269
l13 m13 n13 1.044n
c13 n13 0 17.56f
r14 n1 m14 3.712
l14 m14 n14 0.2394n
c14 n14 0 3.254f
r15 n10 m15 4.971
l15 m15 n15 0.1131n
c15 n15 0 1.634f
r16 n6 m16 3.673
l16 m16 n16 0.3182n
c16 n16 0 1.016f
r17 n2 m17 96.83
l17 m17 n17 1.608n
c17 n17 0 0.8301f
r18 n6 m18 3.349
l18 m18 n18 1.562n
c18 n18 0 15.14f
r19 n17 m19 56.18
l19 m19 n19 0.1779n
c19 n19 0 15.76f
r20 n11 m20 31.26
l20 m20 n20 1.963n
c20 n20 0 14.08f
r21 n18 m21 9.827
l21 m21 n21 0.8391n
c21 n21 0 8.907f
r22 n15 m22 3.047
l22 m22 n22 0.2033n
c22 n22 0 2.934f
r23 n5 m23 50.41
l23 m23 n23 1.369n
c23 n23 0 0.7802f
r24 n11 m24 14.27
l24 m24 n24 1.043n
c24 n24 0 7.419f
r25 n6 m25 149.4
l25 m25 n25 0.1369n
c25 n25 0 6.176f
r26 n23 m26 7.986
l26 m26 n26 0.7382n
c26 n26 0 2.153f
r27 n11 m27 8.214
l27 m27 n27 1.732n
c27 n27 0 5.841f
r28 n1 m28 10.43
l28 m28 n28 0.4015n
c28 n28 0 5.755f
r29 n24 m29 5.642
l29 m29 n29 0.6928n
c29 n29 0 13.69f
r30 n25 m30 2.05
l30 m30 n30 0.3295n
c30 n30 0 5.511f
r31 n27 m31 20.46
l31 m31 n31 0.1133n
c31 n31 0 4.732f
r32 n12 m32 24.53
l32 m32 n32 0.319n
c32 n32 0 1.783f
r33 n20 m33 17.97
l33 m33 n33 0.4655n
c33 n33 0 15.03f
r34 n7 m34 96.45
l34 m34 n34 1.89n
c34 n34 0 1.444f
r35 n29 m35 31.27
l35 m35 n35 1.579n
c35 n35 0 8.129f
r36 n21 m36 18.98
l36 m36 n36 0.472n
c36 n36 0 17.89f
r37 n14 m37 33.37
l37 m37 n37 0.3083n
c37 n37 0 11f
r38 n35 m38 31.35
l38 m38 n38 0.109n
c38 n38 0 1.787f
r39 n21 m39 7.311
l39 m39 n39 0.5053n
c39 n39 0 2.58f
r40 n39 m40 3.675
l40 m40 n40 1.522n
c40 n40 0 1.147f
r41 n36 m41 18.01
l41 m41 n41 1.288n
c41 n41 0 9.929f
r42 n10 m42 9.258
l42 m42 n42 1.221n
c42 n42 0 9.587f
r43 n21 m43 22.63
l43 m43 n43 0.2909n
c43 n43 0 2.765f
r44 n22 m44 5.624
l44 m44 n44 1.661n
c44 n44 0 2.774f
r45 n31 m45 13
l45 m45 n45 0.7851n
c45 n45 0 7.884f
r46 n28 m46 130.9
l46 m46 n46 0.5384n
c46 n46 0 19.47f
r47 n2 m47 34.77
l47 m47 n47 0.1043n
c47 n47 0 1.257f
r48 n18 m48 7.334
l48 m48 n48 0.6839n
c48 n48 0 1.401f
r49 n8 m49 2.777
l49 m49 n49 0.3576n
c49 n49 0 18.66f
r50 n1 m50 6.106
l50 m50 n50 0.6272n
c50 n50 0 14.97f
r51 n28 m51 126.9
l51 m51 n51 1.912n
c51 n51 0 5.666f
r52 n14 m52 18.14
l52 m52 n52 0.6989n
c52 n52 0 1.331f
r53 n46 m53 18.79
l53 m53 n53 0.6149n
c53 n53 0 15.96f
r54 n25 m54 117.3
l54 m54 n54 0.1473n
c54 n54 0 1.566f
r55 n46 m55 59.21
l55 m55 n55 0.1859n
c55 n55 0 0.9272f
r56 n41 m56 2.357
l56 m56 n56 1.724n
c56 n56 0 2.004f
r57 n25 m57 5.507
l57 m57 n57 0.5498n
c57 n57 0 1.426f
r58 n19 m58 21.55
l58 m58 n58 0.5031n
c58 n58 0 0.9535f
r59 n47 m59 16.87
l59 m59 n59 1.865n
c59 n59 0 1.734f
r60 n12 m60 42.48
l60 m60 n60 0.2083n
c60 n60 0 1.247f
r61 n13 m61 2.065
l61 m61 n61 1.917n
c61 n61 0 12.46f
r62 n9 m62 2.169
l62 m62 n62 0.1055n
c62 n62 0 6.574f
r63 n26 m63 64.54
l63 m63 n63 0.9673n
c63 n63 0 1.318f
r64 n14 m64 48.95
l64 m64 n64 0.5663n
c64 n64 0 4.766f
r65 n12 m65 55.67
l65 m65 n65 0.1106n
c65 n65 0 17.55f
r66 n61 m66 2.706
l66 m66 n66 0.3465n
c66 n66 0 2.473f
r67 n41 m67 2.254
l67 m67 n67 1.847n
c67 n67 0 17.99f
r68 n22 m68 55.17
l68 m68 n68 1.745n
c68 n68 0 11.63f
r69 n25 m69 4.997
l69 m69 n69 0.1372n
c69 n69 0 3.776f
r70 n34 m70 40.34
l70 m70 n70 0.3014n
c70 n70 0 2.099f
r71 n67 m71 17.68
l71 m71 n71 0.3193n
c71 n71 0 1.566f
r72 n45 m72 31.97
l72 m72 n72 0.2174n
c72 n72 0 2.521f
r73 n62 m73 4.251
l73 m73 n73 0.4963n
c73 n73 0 0.5433f
r74 n34 m74 90.76
l74 m74 n74 0.8052n
c74 n74 0 1.341f
r75 n3 m75 32.92
l75 m75 n75 0.6354n
c75 n75 0 3.128f
r76 n70 m76 2.095
l76 m76 n76 0.2906n
c76 n76 0 1.768f
r77 n40 m77 48.54
l77 m77 n77 1.681n
c77 n77 0 6.315f
r78 n28 m78 2.638
l78 m78 n78 0.3056n
c78 n78 0 11.69f
r79 n77 m79 11.81
l79 m79 n79 0.9878n
c79 n79 0 2.073f
r80 n39 m80 91.01
l80 m80 n80 0.3141n
c80 n80 0 2.758f
r81 n77 m81 43.75
l81 m81 n81 0.1574n
c81 n81 0 0.8695f
r82 n15 m82 82.91
l82 m82 n82 0.5672n
c82 n82 0 1.459f
r83 n77 m83 7.731
l83 m83 n83 0.541n
c83 n83 0 1.807f
r84 n76 m84 7.914
l84 m84 n84 1.279n
c84 n84 0 5.808f
r85 n4 m85 11.62
l85 m85 n85 0.4935n
c85 n85 0 1.55f
r86 n36 m86 49
l86 m86 n86 0.5607n
c86 n86 0 1.677f
r87 n39 m87 17.38
l87 m87 n87 0.1192n
c87 n87 0 2.436f
r88 n1 m88 3.876
l88 m88 n88 1.586n
c88 n88 0 0.6898f
r89 n47 m89 2.859
l89 m89 n89 0.3595n
c89 n89 0 7.449f
r90 n45 m90 26.56
l90 m90 n90 0.9622n
c90 n90 0 5.083f
r91 n41 m91 5.601
l91 m91 n91 1.392n
c91 n91 0 1.125f
r92 n69 m92 29.43
l92 m92 n92 0.8578n
c92 n92 0 3.217f
r93 n65 m93 132.7
l93 m93 n93 0.4263n
c93 n93 0 11.14f
r94 n24 m94 5.374
l94 m94 n94 0.3087n
c94 n94 0 6.737f
r95 n31 m95 2.557
l95 m95 n95 0.1127n
c95 n95 0 1.488f
r96 n65 m96 2.521
l96 m96 n96 1.632n
c96 n96 0 2.589f
r97 n54 m97 34.38
l97 m97 n97 0.5628n
c97 n97 0 1.197f
r98 n75 m98 7.273
l98 m98 n98 0.1495n
c98 n98 0 1.615f
r99 n77 m99 35.23
l99 m99 n99 0.3562n
c99 n99 0 4.775f
r100 n30 m100 13.23
l100 m100 n100 0.9129n
c100 n100 0 12.06f
r101 n58 m101 11.17
l101 m101 n101 0.1896n
c101 n101 0 11.77f
r102 n44 m102 27.78
l102 m102 n102 1.166n
c102 n102 0 7.275f
r103 n55 m103 81.57
l103 m103 n103 0.5992n
c103 n103 0 0.6223f
r104 n40 m104 10.71
l104 m104 n104 1.15n
c104 n104 0 0.525f
r105 n84 m105 47.31
l105 m105 n105 0.8692n
c105 n105 0 19.56f
r106 n74 m106 112.1
l106 m106 n106 0.2352n
c106 n106 0 2.218f
r107 n44 m107 27.22
l107 m107 n107 0.7054n
c107 n107 0 1.082f
r108 n4 m108 2.206
l108 m108 n108 0.2136n
c108 n108 0 0.732f
r109 n23 m109 26.09
l109 m109 n109 0.6344n
c109 n109 0 2.051f
r110 n19 m110 6.093
l110 m110 n110 0.8525n
c110 n110 0 0.5156f
r111 n74 m111 20.91
l111 m111 n111 0.1213n
c111 n111 0 0.815f
r112 n102 m112 114.2
l112 m112 n112 0.1305n
c112 n112 0 8.636f
r113 n53 m113 79.74
l113 m113 n113 0.1848n
c113 n113 0 1.495f
r114 n92 m114 5.695
l114 m114 n114 0.2329n
c114 n114 0 1.623f
r115 n57 m115 60.08
l115 m115 n115 0.9184n
c115 n115 0 0.9525f
r116 n45 m116 58.39
l116 m116 n116 1.53n
c116 n116 0 13.12f
r117 n82 m117 44.29
l117 m117 n117 0.4316n
c117 n117 0 8.831f
r118 n22 m118 34.77
l118 m118 n118 0.1003n
c118 n118 0 7.054f
r119 n21 m119 95.66
l119 m119 n119 0.3167n
c119 n119 0 0.5167f
r120 n24 m120 2.147
l120 m120 n120 0.1559n
c120 n120 0 3.199f
r121 n25 m121 10.23
l121 m121 n121 0.3166n
c121 n121 0 0.5876f
r122 n66 m122 23.08
l122 m122 n122 0.2316n
c122 n122 0 4.685f
r123 n6 m123 12.65
l123 m123 n123 0.8256n
c123 n123 0 8.841f
r124 n115 m124 6.7
l124 m124 n124 0.1936n
c124 n124 0 0.5118f
r125 n23 m125 3.673
l125 m125 n125 0.5116n
c125 n125 0 10.37f
r126 n59 m126 3.644
l126 m126 n126 1.265n
c126 n126 0 8.119f
r127 n101 m127 89.62
l127 m127 n127 0.7655n
c127 n127 0 13.05f
r128 n109 m128 2.095
l128 m128 n128 0.2043n
c128 n128 0 17.99f
r129 n6 m129 2.112
l129 m129 n129 1.5n
c129 n129 0 0.7552f
r130 n110 m130 2.444
l130 m130 n130 1.695n
c130 n130 0 3.615f
r131 n94 m131 84.51
l131 m131 n131 0.1863n
c131 n131 0 3.544f
r132 n80 m132 56.82
l132 m132 n132 0.1615n
c132 n132 0 19.46f
r133 n71 m133 27.19
l133 m133 n133 0.3711n
c133 n133 0 0.8701f
r134 n8 m134 30.75
l134 m134 n134 0.2767n
c134 n134 0 3.056f
r135 n48 m135 14.61
l135 m135 n135 1.667n
c135 n135 0 0.6174f
r136 n88 m136 2.43
l136 m136 n136 0.2254n
c136 n136 0 2.886f
r137 n37 m137 28.55
l137 m137 n137 0.1005n
c137 n137 0 3.066f
r138 n65 m138 7.087
l138 m138 n138 0.7366n
c138 n138 0 1.679f
r139 n68 m139 8.794
l139 m139 n139 0.1291n
c139 n139 0 11.34f
r140 n90 m140 33.31
l140 m140 n140 0.3997n
c140 n140 0 1.084f
r141 n14 m141 4.427
l141 m141 n141 1.945n
c141 n141 0 0.9209f
r142 n110 m142 2.43
l142 m142 n142 0.7286n
c142 n142 0 0.5553f
r143 n141 m143 143.4
l143 m143 n143 0.3941n
c143 n143 0 0.9433f
r144 n50 m144 58.14
l144 m144 n144 1.101n
c144 n144 0 1.255f
r145 n22 m145 5.955
l145 m145 n145 0.2341n
c145 n145 0 7.435f
r146 n74 m146 30
l146 m146 n146 0.5718n
c146 n146 0 1.821f
r147 n93 m147 11.97
l147 m147 n147 1.575n
c147 n147 0 2.586f
r148 n89 m148 17.2
l148 m148 n148 0.7346n
c148 n148 0 6.598f
r149 n116 m149 3.944
l149 m149 n149 0.5929n
c149 n149 0 1.146f
r150 n87 m150 84.39
l150 m150 n150 0.7722n
c150 n150 0 18.17f
r151 n113 m151 4.769
l151 m151 n151 0.7998n
c151 n151 0 0.8527f
r152 n131 m152 2.763
l152 m152 n152 0.3461n
c152 n152 0 8.243f
r153 n14 m153 3.303
l153 m153 n153 0.7127n
c153 n153 0 12.88f
r154 n6 m154 4.122
l154 m154 n154 1.98n
c154 n154 0 1.475f
r155 n14 m155 8.287
l155 m155 n155 0.4829n
c155 n155 0 3.344f
r156 n80 m156 42.45
l156 m156 n156 1.215n
c156 n156 0 1.255f
r157 n27 m157 40.97
l157 m157 n157 0.125n
c157 n157 0 5.108f
r158 n19 m158 30.31
l158 m158 n158 1.9n
c158 n158 0 1.311f
r159 n3 m159 26.16
l159 m159 n159 1.002n
c159 n159 0 1.724f
r160 n93 m160 47.48
l160 m160 n160 0.7989n
c160 n160 0 6.774f
r161 n102 m161 5.535
l161 m161 n161 0.184n
c161 n161 0 0.611f
r162 n59 m162 55.74
l162 m162 n162 0.615n
c162 n162 0 12.48f
r163 n15 m163 8.604
l163 m163 n163 0.1196n
c163 n163 0 11.16f
r164 n130 m164 2.697
l164 m164 n164 0.1203n
c164 n164 0 9.346f
r165 n14 m165 3.477
l165 m165 n165 0.5511n
c165 n165 0 16.49f
r166 n144 m166 4.039
l166 m166 n166 1.082n
c166 n166 0 14.64f
r167 n58 m167 8.186
l167 m167 n167 0.2861n
c167 n167 0 4.788f
r168 n134 m168 34.88
l168 m168 n168 0.1565n
c168 n168 0 5.895f
r169 n85 m169 4.68
l169 m169 n169 1.339n
c169 n169 0 14.65f
r170 n150 m170 6.031
l170 m170 n170 0.3217n
c170 n170 0 8.569f
r171 n135 m171 5.381
l171 m171 n171 0.1605n
c171 n171 0 2.31f
r172 n39 m172 18.7
l172 m172 n172 0.2466n
c172 n172 0 12.52f
r173 n34 m173 88.94
l173 m173 n173 0.3006n
c173 n173 0 0.6212f
r174 n78 m174 5.314
l174 m174 n174 0.3779n
c174 n174 0 2.666f
.end
