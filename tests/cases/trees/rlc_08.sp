RLC tree rlc_08, 179 nodes, reach 5, written by tests/cases/trees/generate.py with seed 35: python3 tests/cases/trees/generate.py tests/cases/trees
vstep n0 0 1.8
rdriver n0 n1 35.73
c1 n1 0 14.16f
r2 n1 m2 141.4
l2 m2 n2 0.5421n
c2 n2 0 12.77f
r3 n1 m3 27.72
l3 m3 n3 1n
c3 n3 0 2.32f
r4 n2 m4 35.81
l4 m4 n4 0.5681n
c4 n4 0 1.235f
r5 n3 m5 140
l5 m5 n5 0.1607n
c5 n5 0 1.358f
r6 n1 m6 54.18
l6 m6 n6 0.6391n
c6 n6 0 5.273f
r7 n4 m7 121.6
l7 m7 n7 0.2763n
c7 n7 0 0.7869f
r8 n5 m8 85.19
l8 m8 n8 0.2315n
c8 n8 0 0.7756f
r9 n7 m9 7.645
l9 m9 n9 0.1749n
c9 n9 0 2.761f
r10 n8 m10 4.114
l10 m10 n10 0.1709n
c10 n10 0 3.633f
r11 n7 m11 17.39
l11 m11 n11 0.2033n
c11 n11 0 1.172f
r12 n7 m12 3.981
l12 m12 n12 0.7321n
c12 n12 0 0.5619f
r13 n12 m13 30.59
l13 m13 n13 1.379n
c13 n13 0 9.195f
r14 n13 m14 5.222
l14 m14 n14 1.122n
c14 n14 0 9.531f
r15 n14 m15 49.94
l15 m15 n15 0.2075n
c15 n15 0 2.9f
r16 n15 m16 130.8
l16 m16 n16 0.7305n
c16 n16 0 18.91f
r17 n14 m17 3.659
l17 m17 n17 0.3912n
c17 n17 0 4.374f
r18 n13 m18 104.3
l18 m18 n18 0.1104n
c18 n18 0 14.13f
r19 n15 m19 106.9
l19 m19 n19 0.6073n
c19 n19 0 10.71f
r20 n15 m20 11.41
l20 m20 n20 1.078n
c20 n20 0 2.552f
r21 n20 m21 3.582
l21 m21 n21 0.3207n
c21 n21 0 10.63f
r22 n17 m22 21
l22 m22 n22 0.6897n
c22 n22 0 2.772f
r23 n20 m23 7.861
l23 m23 n23 0.1536n
c23 n23 0 7.178f
r24 n22 m24 26.53
l24 m24 n24 0.6107n
c24 n24 0 0.8101f
r25 n22 m25 22.37
l25 m25 n25 1.566n
c25 n25 0 1.941f
r26 n21 m26 79.52
l26 m26 n26 0.1726n
c26 n26 0 10.91f
r27 n22 m27 64.28
l27 m27 n27 0.5986n
c27 n27 0 2.644f
r28 n27 m28 9.087
l28 m28 n28 0.1267n
c28 n28 0 1.871f
r29 n24 m29 26.67
l29 m29 n29 0.271n
c29 n29 0 11.36f
r30 n27 m30 66.03
l30 m30 n30 1.83n
c30 n30 0 0.5468f
r31 n29 m31 5.903
l31 m31 n31 0.9358n
c31 n31 0 1.845f
r32 n28 m32 7.948
l32 m32 n32 0.4933n
c32 n32 0 0.6671f
r33 n30 m33 126.6
l33 m33 n33 0.1994n
c33 n33 0 18.33f
r34 n31 m34 46.73
l34 m34 n34 0.2087n
c34 n34 0 4.715f
r35 n31 m35 125.6
l35 m35 n35 1.182n
c35 n35 0 6.742f
r36 n33 m36 22.57
l36 m36 n36 1.095n
c36 n36 0 11.93f
r37 n33 m37 4.981
l37 m37 n37 0.2878n
c37 n37 0 1.928f
r38 n37 m38 23.49
l38 m38 n38 1.116n
c38 n38 0 2.387f
r39 n35 m39 5.832
l39 m39 n39 1.137n
c39 n39 0 19.09f
r40 n37 m40 6.824
l40 m40 n40 0.1973n
c40 n40 0 1.618f
r41 n37 m41 5.609
l41 m41 n41 1.023n
c41 n41 0 3.725f
r42 n40 m42 3.063
l42 m42 n42 0.1472n
c42 n42 0 18.29f
r43 n38 m43 54.49
l43 m43 n43 0.7881n
c43 n43 0 2.32f
r44 n40 m44 2.963
l44 m44 n44 0.2505n
c44 n44 0 7.946f
r45 n43 m45 5.931
l45 m45 n45 1.702n
c45 n45 0 7.834f
r46 n44 m46 6.513
l46 m46 n46 1.553n
c46 n46 0 15.95f
r47 n44 m47 5.124
l47 m47 n47 1.912n
c47 n47 0 15.95f
r48 n46 m48 21.89
l48 m48 n48 0.437n
c48 n48 0 13.58f
r49 n46 m49 105.7
l49 m49 n49 0.3718n
c49 n49 0 0.6284f
r50 n47 m50 37.71
l50 m50 n50 1.955n
c50 n50 0 9.035f
r51 n47 m51 28.67
l51 m51 n51 0.2471n
c51 n51 0 6.904f
r52 n50 m52 2.007
l52 m52 n52 0.1809n
c52 n52 0 12.04f
r53 n49 m53 2.043
l53 m53 n53 1.763n
c53 n53 0 1.494f
r54 n49 m54 7.529
l54 m54 n54 0.4306n
c54 n54 0 3.427f
r55 n50 m55 13.68
l55 m55 n55 0.9243n
c55 n55 0 1.632f
r56 n53 m56 19.89
l56 m56 n56 0.1008n
c56 n56 0 2.416f
r57 n52 m57 45.45
l57 m57 n57 1.615n
c57 n57 0 8.254f
r58 n57 m58 12.24
l58 m58 n58 0.5134n
c58 n58 0 1.971f
r59 n56 m59 11.72
l59 m59 n59 0.2429n
c59 n59 0 0.656f
r60 n59 m60 2.123
l60 m60 n60 0.593n
c60 n60 0 5.903f
r61 n57 m61 148.6
l61 m61 n61 0.5411n
c61 n61 0 2.234f
r62 n57 m62 2.102
l62 m62 n62 0.2415n
c62 n62 0 4.566f
r63 n58 m63 3.608
l63 m63 n63 0.2674n
c63 n63 0 0.9458f
r64 n59 m64 6.81
l64 m64 n64 0.5515n
c64 n64 0 2.858f
r65 n62 m65 14.93
l65 m65 n65 1.34n
c65 n65 0 0.9274f
r66 n63 m66 25.34
l66 m66 n66 0.6561n
c66 n66 0 8.662f
r67 n66 m67 4.511
l67 m67 n67 0.9894n
c67 n67 0 1.952f
r68 n66 m68 2.262
l68 m68 n68 0.518n
c68 n68 0 14.36f
r69 n66 m69 89.92
l69 m69 n69 0.8929n
c69 n69 0 2.199f
r70 n66 m70 98.63
l70 m70 n70 0.3696n
c70 n70 0 13.64f
r71 n70 m71 49.75
l71 m71 n71 0.7884n
c71 n71 0 1.651f
r72 n71 m72 19.98
l72 m72 n72 0.1632n
c72 n72 0 0.6465f
r73 n68 m73 86.73
l73 m73 n73 0.6587n
c73 n73 0 0.8903f
r74 n71 m74 41.98
l74 m74 n74 0.373n
c74 n74 0 4.516f
r75 n70 m75 3.813
l75 m75 n75 1.665n
c75 n75 0 5.043f
r76 n71 m76 7.714
l76 m76 n76 0.3004n
c76 n76 0 2.222f
r77 n75 m77 3.186
l77 m77 n77 0.5547n
c77 n77 0 16.71f
r78 n73 m78 3.661
l78 m78 n78 0.441n
c78 n78 0 3.798f
r79 n78 m79 96.71
l79 m79 n79 0.5222n
c79 n79 0 2.224f
r80 n78 m80 32.65
l80 m80 n80 0.6369n
c80 n80 0 7.467f
r81 n77 m81 124.8
l81 m81 n81 1.812n
c81 n81 0 11.95f
r82 n78 m82 15.95
l82 m82 n82 0.1263n
c82 n82 0 10.81f
r83 n82 m83 76.41
l83 m83 n83 0.4258n
c83 n83 0 3.213f
r84 n83 m84 12.59
l84 m84 n84 1.272n
c84 n84 0 0.713f
r85 n84 m85 7.37
l85 m85 n85 0.1919n
c85 n85 0 16.61f
r86 n81 m86 23.8
l86 m86 n86 0.1208n
c86 n86 0 2.325f
r87 n85 m87 4.902
l87 m87 n87 0.1363n
c87 n87 0 1.404f
r88 n87 m88 6.874
l88 m88 n88 0.24n
c88 n88 0 5.817f
r89 n87 m89 67.49
l89 m89 n89 0.1022n
c89 n89 0 3.074f
r90 n89 m90 127.1
l90 m90 n90 0.4481n
c90 n90 0 16.1f
r91 n88 m91 5.079
l91 m91 n91 0.2677n
c91 n91 0 0.5121f
r92 n89 m92 3.869
l92 m92 n92 1.154n
c92 n92 0 3.174f
r93 n92 m93 55.42
l93 m93 n93 0.1444n
c93 n93 0 15.17f
r94 n89 m94 25.8
l94 m94 n94 0.4653n
c94 n94 0 16.17f
r95 n93 m95 80.61
l95 m95 n95 1.355n
c95 n95 0 1.841f
r96 n92 m96 3.174
l96 m96 n96 1.192n
c96 n96 0 6.281f
r97 n95 m97 61.3
l97 m97 n97 0.2261n
c97 n97 0 7.596f
r98 n97 m98 48.66
l98 m98 n98 0.3687n
c98 n98 0 19.47f
r99 n98 m99 20.69
l99 m99 n99 1.134n
c99 n99 0 1.542f
r100 n99 m100 8.227
l100 m100 n100 0.5193n
c100 n100 0 0.6094f
r101 n96 m101 23.14
l101 m101 n101 0.1151n
c101 n101 0 6.921f
r102 n97 m102 2.395
l102 m102 n102 1.705n
c102 n102 0 0.9337f
r103 n102 m103 30.15
l103 m103 n103 0.1111n
c103 n103 0 0.9836f
r104 n101 m104 58.48
l104 m104 n104 0.1269n
c104 n104 0 3.119f
r105 n104 m105 33.14
l105 m105 n105 0.1313n
c105 n105 0 3.094f
r106 n101 m106 24.2
l106 m106 n106 0.2383n
c106 n106 0 9.699f
r107 n103 m107 55.48
l107 m107 n107 1.096n
c107 n107 0 18.64f
r108 n105 m108 5.028
l108 m108 n108 0.148n
c108 n108 0 2.046f
r109 n107 m109 3.229
l109 m109 n109 0.9221n
c109 n109 0 1.781f
r110 n109 m110 10.18
l110 m110 n110 0.3489n
c110 n110 0 3.214f
r111 n110 m111 40.46
l111 m111 n111 0.7215n
c111 n111 0 0.6041f
r112 n108 m112 11.01
l112 m112 n112 0.3448n
c112 n112 0 6.601f
r113 n110 m113 27.21
l113 m113 n113 1.263n
c113 n113 0 15.64f
r114 n111 m114 25.94
l114 m114 n114 0.1782n
c114 n114 0 4.766f
r115 n112 m115 56.68
l115 m115 n115 0.303n
c115 n115 0 12.57f
r116 n113 m116 66.13
l116 m116 n116 0.246n
c116 n116 0 3.79f
r117 n115 m117 109.3
l117 m117 n117 0.1863n
c117 n117 0 2.674f
r118 n117 m118 9.88
l118 m118 n118 0.4547n
c118 n118 0 7.196f
r119 n115 m119 3.679
l119 m119 n119 0.3278n
c119 n119 0 5.033f
r120 n117 m120 131.5
l120 m120 n120 0.3427n
c120 n120 0 16.09f
r121 n116 m121 23.55
l121 m121 n121 0.1937n
c121 n121 0 0.5119f
r122 n121 m122 4.637
l122 m122 n122 1.036n
c122 n122 0 2.268f
r123 n119 m123 116.5
l123 m123 n123 0.2375n
c123 n123 0 13.67f
r124 n122 m124 43.45
l124 m124 n124 0.1687n
c124 n124 0 4.367f
r125 n122 m125 39.63
l125 m125 n125 1.088n
c125 n125 0 1.944f
r126 n121 m126 86.21
l126 m126 n126 0.7905n
c126 n126 0 1.384f
r127 n124 m127 5.397
l127 m127 n127 0.2709n
c127 n127 0 3.261f
r128 n127 m128 5.129
l128 m128 n128 0.691n
c128 n128 0 3.192f
r129 n126 m129 8.815
l129 m129 n129 0.4364n
c129 n129 0 4.941f
r130 n127 m130 107.8
l130 m130 n130 0.3189n
c130 n130 0 8.338f
r131 n127 m131 3.565
l131 m131 n131 0.1134n
c131 n131 0 0.5256f
r132 n127 m132 2.7
l132 m132 n132 0.1196n
c132 n132 0 2.148f
r133 n130 m133 44.77
l133 m133 n133 1.081n
c133 n133 0 12.04f
r134 n129 m134 20.93
l134 m134 n134 0.4883n
c134 n134 0 8.735f
r135 n132 m135 3.612
l135 m135 n135 0.3251n
c135 n135 0 1.068f
r136 n135 m136 10.14
l136 m136 n136 0.1821n
c136 n136 0 12.3f
r137 n134 m137 7.5
l137 m137 n137 0.9256n
c137 n137 0 6.11f
r138 n136 m138 144.9
l138 m138 n138 0.1215n
c138 n138 0 2.59f
r139 n136 m139 4.434
l139 m139 n139 0.1673n
c139 n139 0 3.969f
r140 n138 m140 8.106
l140 m140 n140 0.1568n
c140 n140 0 2.602f
r141 n140 m141 18.7
l141 m141 n141 0.6394n
c141 n141 0 5.888f
r142 n137 m142 8.357
l142 m142 n142 0.229n
c142 n142 0 0.8805f
r143 n138 m143 92.58
l143 m143 n143 0.3204n
c143 n143 0 17.49f
r144 n140 m144 22.98
l144 m144 n144 0.379n
c144 n144 0 3.978f
r145 n142 m145 9.355
l145 m145 n145 1.442n
c145 n145 0 5.664f
r146 n145 m146 61.38
l146 m146 n146 0.1124n
c146 n146 0 9.71f
r147 n144 m147 40.49
l147 m147 n147 0.8991n
c147 n147 0 3.801f
r148 n147 m148 3.192
l148 m148 n148 1.573n
c148 n148 0 4.498f
r149 n146 m149 52.74
l149 m149 n149 0.2592n
c149 n149 0 0.5329f
r150 n148 m150 46.86
l150 m150 n150 1.673n
c150 n150 0 0.9316f
r151 n146 m151 9.413
l151 m151 n151 0.3182n
c151 n151 0 1.098f
r152 n151 m152 6.284
l152 m152 n152 0.7295n
c152 n152 0 10.83f
r153 n150 m153 81.66
l153 m153 n153 0.4181n
c153 n153 0 2.561f
r154 n151 m154 3.366
l154 m154 n154 0.1808n
c154 n154 0 4.041f
r155 n152 m155 2.019
l155 m155 n155 0.321n
c155 n155 0 0.6918f
r156 n152 m156 11.69
l156 m156 n156 0.4757n
c156 n156 0 13.07f
r157 n153 m157 6.203
l157 m157 n157 0.1395n
c157 n157 0 4.568f
r158 n153 m158 98.28
l158 m158 n158 0.2049n
c158 n158 0 0.933f
r159 n157 m159 12.1
l159 m159 n159 0.3868n
c159 n159 0 4.186f
r160 n155 m160 24.79
l160 m160 n160 0.5179n
c160 n160 0 2.07f
r161 n158 m161 135.3
l161 m161 n161 0.1233n
c161 n161 0 17.17f
r162 n160 m162 113.4
l162 m162 n162 0.8595n
c162 n162 0 1.487f
r163 n162 m163 32.04
l163 m163 n163 0.5634n
c163 n163 0 3.493f
r164 n161 m164 11.5
l164 m164 n164 0.2997n
c164 n164 0 13.21f
r165 n164 m165 7.39
l165 m165 n165 0.6291n
c165 n165 0 3.017f
r166 n163 m166 7.52
l166 m166 n166 0.5274n
c166 n166 0 4.229f
r167 n164 m167 3.816
l167 m167 n167 0.1402n
c167 n167 0 4.177f
r168 n165 m168 14.61
l168 m168 n168 0.8058n
c168 n168 0 13.13f
r169 n167 m169 9.77
l169 m169 n169 0.3408n
c169 n169 0 18.69f
r170 n167 m170 7.222
l170 m170 n170 0.3376n
c170 n170 0 4.235f
r171 n167 m171 18.29
l171 m171 n171 0.5681n
c171 n171 0 2.665f
r172 n170 m172 62.69
l172 m172 n172 0.5734n
c172 n172 0 14.73f
r173 n169 m173 33.33
l173 m173 n173 0.7533n
c173 n173 0 3.198f
r174 n173 m174 142.8
l174 m174 n174 0.1182n
c174 n174 0 14.05f
r175 n173 m175 37.22
l175 m175 n175 1.129n
c175 n175 0 15.19f
r176 n171 m176 4.818
l176 m176 n176 0.4544n
c176 n176 0 0.5654f
r177 n172 m177 5.91
l177 m177 n177 1.772n
c177 n177 0 17.82f
r178 n175 m178 2.069
l178 m178 n178 0.1858n
c178 n178 0 2.086f
r179 n175 m179 29.48
l179 m179 n179 0.1624n
c179 n179 0 9.007f
.end
