RLC tree rlc_15, 184 nodes, reach 3, written by tests/cases/trees/generate.py with seed 35: python3 tests/cases/trees/generate.py tests/cases/trees
vstep n0 0 1.8
rdriver n0 n1 524.1
c1 n1 0 16.49f
r2 n1 m2 6.34
l2 m2 n2 1.337n
c2 n2 0 0.8817f
r3 n1 m3 5.555
l3 m3 n3 0.3149n
c3 n3 0 1.448f
r4 n3 m4 7.656
l4 m4 n4 0.7391n
c4 n4 0 2.084f
r5 n4 m5 45.66
l5 m5 n5 0.4728n
c5 n5 0 0.6259f
r6 n3 m6 54.75
l6 m6 n6 0.145n
c6 n6 0 0.6981f
r7 n5 m7 5.595
l7 m7 n7 1.382n
c7 n7 0 1.058f
r8 n5 m8 13.94
l8 m8 n8 0.1615n
c8 n8 0 5.709f
r9 n7 m9 110.7
l9 m9 n9 0.2336n
c9 n9 0 2.738f
r10 n9 m10 14.93
l10 m10 n10 0.1486n
c10 n10 0 4.399f
r11 n9 m11 2.504
l11 m11 n11 0.1987n
c11 n11 0 0.5384f
r12 n11 m12 3.059
l12 m12 n12 0.2678n
c12 n12 0 6.489f
r13 n12 m13 133.1
l13 m13 n13 0.3419n
c13 n13 0 9.034f
r14 n12 m14 14.72
l14 m14 n14 0.1814n
c14 n14 0 0.6596f
r15 n13 m15 17.26
l15 m15 n15 0.3532n
c15 n15 0 0.7086f
r16 n14 m16 17.44
l16 m16 n16 0.4291n
c16 n16 0 2.314f
r17 n14 m17 4.361
l17 m17 n17 0.5405n
c17 n17 0 0.7793f
r18 n15 m18 11.31
l18 m18 n18 0.8243n
c18 n18 0 9.457f
r19 n18 m19 6.568
l19 m19 n19 0.6707n
c19 n19 0 4.787f
r20 n17 m20 4.821
l20 m20 n20 0.2136n
c20 n20 0 1.685f
r21 n18 m21 37.76
l21 m21 n21 0.1483n
c21 n21 0 16.67f
r22 n19 m22 16.87
l22 m22 n22 1.184n
c22 n22 0 2.557f
r23 n21 m23 19.62
l23 m23 n23 0.4516n
c23 n23 0 1.666f
r24 n21 m24 3.126
l24 m24 n24 0.5913n
c24 n24 0 5.473f
r25 n23 m25 93.11
l25 m25 n25 0.5697n
c25 n25 0 11.67f
r26 n25 m26 4.504
l26 m26 n26 0.5274n
c26 n26 0 5.13f
r27 n25 m27 101.9
l27 m27 n27 0.2813n
c27 n27 0 3.41f
r28 n27 m28 7.467
l28 m28 n28 0.704n
c28 n28 0 5.463f
r29 n27 m29 28.56
l29 m29 n29 0.7886n
c29 n29 0 0.5056f
r30 n27 m30 10.26
l30 m30 n30 1.691n
c30 n30 0 5.449f
r31 n29 m31 10.39
l31 m31 n31 1.996n
c31 n31 0 3.443f
r32 n30 m32 25.19
l32 m32 n32 1.046n
c32 n32 0 0.7312f
r33 n32 m33 25.92
l33 m33 n33 0.1924n
c33 n33 0 16.65f
r34 n31 m34 8.186
l34 m34 n34 0.8207n
c34 n34 0 3.041f
r35 n34 m35 2.174
l35 m35 n35 0.3241n
c35 n35 0 3.961f
r36 n34 m36 70.6
l36 m36 n36 0.102n
c36 n36 0 4.132f
r37 n35 m37 104.4
l37 m37 n37 0.2369n
c37 n37 0 0.8436f
r38 n36 m38 92.13
l38 m38 n38 1.18n
c38 n38 0 3.284f
r39 n38 m39 10.56
l39 m39 n39 0.2123n
c39 n39 0 0.7822f
r40 n37 m40 5.085
l40 m40 n40 0.6916n
c40 n40 0 3.515f
r41 n40 m41 9.024
l41 m41 n41 0.1782n
c41 n41 0 14.87f
r42 n41 m42 14.12
l42 m42 n42 0.1168n
c42 n42 0 4.67f
r43 n41 m43 113.6
l43 m43 n43 0.1753n
c43 n43 0 19.17f
r44 n43 m44 99.8
l44 m44 n44 0.3693n
c44 n44 0 0.8896f
r45 n44 m45 84
l45 m45 n45 1.802n
c45 n45 0 7.363f
r46 n45 m46 30.98
l46 m46 n46 0.9853n
c46 n46 0 5.087f
r47 n46 m47 104.8
l47 m47 n47 1.519n
c47 n47 0 0.8408f
r48 n46 m48 85.5
l48 m48 n48 0.1125n
c48 n48 0 0.5052f
r49 n46 m49 3.644
l49 m49 n49 0.1459n
c49 n49 0 5.443f
r50 n47 m50 7.307
l50 m50 n50 0.1491n
c50 n50 0 2.962f
r51 n50 m51 48.69
l51 m51 n51 0.1042n
c51 n51 0 0.9916f
r52 n50 m52 7.575
l52 m52 n52 0.1098n
c52 n52 0 6.824f
r53 n51 m53 43.21
l53 m53 n53 0.2417n
c53 n53 0 6.224f
r54 n52 m54 3.94
l54 m54 n54 0.6885n
c54 n54 0 16.74f
r55 n54 m55 3.292
l55 m55 n55 0.1524n
c55 n55 0 0.5678f
r56 n53 m56 13.56
l56 m56 n56 0.4731n
c56 n56 0 0.6003f
r57 n54 m57 3.624
l57 m57 n57 1.402n
c57 n57 0 9.372f
r58 n55 m58 72.19
l58 m58 n58 0.2675n
c58 n58 0 1.443f
r59 n56 m59 16.18
l59 m59 n59 1.507n
c59 n59 0 3.867f
r60 n59 m60 8.089
l60 m60 n60 0.3645n
c60 n60 0 2.718f
r61 n60 m61 10.44
l61 m61 n61 0.3297n
c61 n61 0 12.93f
r62 n61 m62 51.8
l62 m62 n62 0.1239n
c62 n62 0 1.517f
r63 n60 m63 3.909
l63 m63 n63 0.4496n
c63 n63 0 6.751f
r64 n61 m64 16.91
l64 m64 n64 0.6471n
c64 n64 0 10.59f
r65 n62 m65 20.26
l65 m65 n65 1.186n
c65 n65 0 16.59f
r66 n65 m66 6.74
l66 m66 n66 0.1276n
c66 n66 0 1.162f
r67 n65 m67 6.836
l67 m67 n67 0.2477n
c67 n67 0 1.783f
r68 n66 m68 36.23
l68 m68 n68 0.6974n
c68 n68 0 0.6158f
r69 n66 m69 7.485
l69 m69 n69 0.3884n
c69 n69 0 3.216f
r70 n69 m70 34.18
l70 m70 n70 1.953n
c70 n70 0 2.205f
r71 n69 m71 5.027
l71 m71 n71 0.5956n
c71 n71 0 3.072f
r72 n69 m72 80.83
l72 m72 n72 0.1995n
c72 n72 0 8.409f
r73 n71 m73 108.2
l73 m73 n73 0.2685n
c73 n73 0 1.585f
r74 n73 m74 52.24
l74 m74 n74 0.1057n
c74 n74 0 0.7201f
r75 n73 m75 10.33
l75 m75 n75 0.6829n
c75 n75 0 11.31f
r76 n75 m76 5.25
l76 m76 n76 1.496n
c76 n76 0 1.529f
r77 n75 m77 12.13
l77 m77 n77 0.9502n
c77 n77 0 3.686f
r78 n75 m78 45.42
l78 m78 n78 1.194n
c78 n78 0 2.056f
r79 n76 m79 139
l79 m79 n79 0.1318n
c79 n79 0 1.892f
r80 n79 m80 2.319
l80 m80 n80 0.9872n
c80 n80 0 10.83f
r81 n80 m81 3.23
l81 m81 n81 0.3262n
c81 n81 0 1.143f
r82 n79 m82 6.393
l82 m82 n82 0.1483n
c82 n82 0 2.858f
r83 n81 m83 61.22
l83 m83 n83 0.8826n
c83 n83 0 18.99f
r84 n83 m84 3.938
l84 m84 n84 0.6317n
c84 n84 0 1.28f
r85 n84 m85 115.5
l85 m85 n85 0.4482n
c85 n85 0 2.011f
r86 n84 m86 4.395
l86 m86 n86 0.1812n
c86 n86 0 1.209f
r87 n85 m87 60.03
l87 m87 n87 0.6717n
c87 n87 0 16.01f
r88 n86 m88 10.63
l88 m88 n88 0.6844n
c88 n88 0 9.495f
r89 n88 m89 40.97
l89 m89 n89 0.1629n
c89 n89 0 0.8293f
r90 n88 m90 113.1
l90 m90 n90 0.5255n
c90 n90 0 2.654f
r91 n88 m91 2.949
l91 m91 n91 0.6197n
c91 n91 0 11.24f
r92 n91 m92 109.8
l92 m92 n92 0.1517n
c92 n92 0 0.5995f
r93 n90 m93 24.94
l93 m93 n93 1.894n
c93 n93 0 11.12f
r94 n92 m94 7.637
l94 m94 n94 1.522n
c94 n94 0 1.621f
r95 n94 m95 9.103
l95 m95 n95 0.5245n
c95 n95 0 1.12f
r96 n93 m96 127.6
l96 m96 n96 0.3339n
c96 n96 0 5.6f
r97 n95 m97 122.5
l97 m97 n97 0.3495n
c97 n97 0 1.53f
r98 n97 m98 12.8
l98 m98 n98 0.1433n
c98 n98 0 3.829f
r99 n98 m99 8.356
l99 m99 n99 0.247n
c99 n99 0 3.891f
r100 n98 m100 25.36
l100 m100 n100 1.529n
c100 n100 0 1.522f
r101 n99 m101 14.29
l101 m101 n101 1.816n
c101 n101 0 3.615f
r102 n101 m102 3.912
l102 m102 n102 0.3818n
c102 n102 0 2.666f
r103 n100 m103 10.64
l103 m103 n103 0.4638n
c103 n103 0 0.9315f
r104 n101 m104 5.32
l104 m104 n104 1.723n
c104 n104 0 4.501f
r105 n103 m105 108.6
l105 m105 n105 0.8158n
c105 n105 0 7.269f
r106 n103 m106 109.5
l106 m106 n106 0.446n
c106 n106 0 1.309f
r107 n104 m107 61.48
l107 m107 n107 1.406n
c107 n107 0 2.924f
r108 n105 m108 74.08
l108 m108 n108 1.795n
c108 n108 0 2.117f
r109 n106 m109 7.398
l109 m109 n109 0.3138n
c109 n109 0 7.015f
r110 n108 m110 77
l110 m110 n110 0.818n
c110 n110 0 14.42f
r111 n109 m111 2.84
l111 m111 n111 0.9627n
c111 n111 0 1.703f
r112 n111 m112 6.708
l112 m112 n112 0.3526n
c112 n112 0 1.61f
r113 n110 m113 2.784
l113 m113 n113 0.1611n
c113 n113 0 14.43f
r114 n112 m114 14.32
l114 m114 n114 1.398n
c114 n114 0 0.6462f
r115 n112 m115 9.258
l115 m115 n115 1.245n
c115 n115 0 1.958f
r116 n114 m116 48.4
l116 m116 n116 1.122n
c116 n116 0 3.074f
r117 n116 m117 2.557
l117 m117 n117 0.1544n
c117 n117 0 5.354f
r118 n116 m118 47.5
l118 m118 n118 0.1993n
c118 n118 0 10.22f
r119 n116 m119 23.39
l119 m119 n119 0.1713n
c119 n119 0 1.126f
r120 n119 m120 35.51
l120 m120 n120 0.8254n
c120 n120 0 4.451f
r121 n119 m121 6.972
l121 m121 n121 1.045n
c121 n121 0 2.182f
r122 n119 m122 2.655
l122 m122 n122 1.717n
c122 n122 0 0.6083f
r123 n122 m123 16.32
l123 m123 n123 0.1901n
c123 n123 0 4.825f
r124 n122 m124 46.09
l124 m124 n124 0.3849n
c124 n124 0 6.29f
r125 n124 m125 24.35
l125 m125 n125 1.885n
c125 n125 0 15.28f
r126 n125 m126 128.5
l126 m126 n126 0.1113n
c126 n126 0 1.647f
r127 n125 m127 2.456
l127 m127 n127 0.6433n
c127 n127 0 6.705f
r128 n125 m128 52.07
l128 m128 n128 0.8632n
c128 n128 0 13.65f
r129 n127 m129 6.355
l129 m129 n129 0.1675n
c129 n129 0 18.98f
r130 n128 m130 20.92
l130 m130 n130 0.1418n
c130 n130 0 2.492f
r131 n130 m131 126.5
l131 m131 n131 0.9625n
c131 n131 0 2.717f
r132 n130 m132 75.22
l132 m132 n132 0.246n
c132 n132 0 0.5821f
r133 n132 m133 4.633
l133 m133 n133 1.819n
c133 n133 0 5.735f
r134 n132 m134 27.93
l134 m134 n134 0.2887n
c134 n134 0 3.344f
r135 n133 m135 3.027
l135 m135 n135 0.2082n
c135 n135 0 1.077f
r136 n134 m136 25.58
l136 m136 n136 0.1475n
c136 n136 0 4.712f
r137 n136 m137 35.49
l137 m137 n137 1.602n
c137 n137 0 1.836f
r138 n135 m138 10.75
l138 m138 n138 0.3266n
c138 n138 0 4.887f
r139 n137 m139 49.46
l139 m139 n139 0.7346n
c139 n139 0 1.355f
r140 n139 m140 32.56
l140 m140 n140 1.433n
c140 n140 0 0.6563f
r141 n140 m141 121
l141 m141 n141 0.1844n
c141 n141 0 8.511f
r142 n141 m142 4.145
l142 m142 n142 1.101n
c142 n142 0 14.36f
r143 n141 m143 7.985
l143 m143 n143 0.1658n
c143 n143 0 6.986f
r144 n141 m144 64.72
l144 m144 n144 1.389n
c144 n144 0 1.25f
r145 n144 m145 3.287
l145 m145 n145 1.452n
c145 n145 0 3.836f
r146 n144 m146 14.52
l146 m146 n146 0.2511n
c146 n146 0 1.142f
r147 n145 m147 60.33
l147 m147 n147 0.5667n
c147 n147 0 2.632f
r148 n147 m148 11.2
l148 m148 n148 0.3458n
c148 n148 0 6.229f
r149 n146 m149 14.74
l149 m149 n149 0.1649n
c149 n149 0 0.6651f
r150 n149 m150 125.3
l150 m150 n150 0.5687n
c150 n150 0 7.39f
r151 n148 m151 16.13
l151 m151 n151 0.1152n
c151 n151 0 4.572f
r152 n149 m152 25.1
l152 m152 n152 0.2289n
c152 n152 0 1.288f
r153 n151 m153 22.91
l153 m153 n153 0.583n
c153 n153 0 5.011f
r154 n153 m154 2.841
l154 m154 n154 0.9418n
c154 n154 0 1.054f
r155 n153 m155 43.84
l155 m155 n155 0.5497n
c155 n155 0 5.649f
r156 n155 m156 148.8
l156 m156 n156 0.5547n
c156 n156 0 2.862f
r157 n155 m157 7.519
l157 m157 n157 1.923n
c157 n157 0 2.015f
r158 n155 m158 2.613
l158 m158 n158 0.1116n
c158 n158 0 0.7519f
r159 n157 m159 11.88
l159 m159 n159 0.3213n
c159 n159 0 0.5024f
r160 n159 m160 33.99
l160 m160 n160 0.6859n
c160 n160 0 0.7366f
r161 n159 m161 56.41
l161 m161 n161 1.443n
c161 n161 0 1.138f
r162 n161 m162 11.14
l162 m162 n162 1.561n
c162 n162 0 0.8505f
r163 n160 m163 11.9
l163 m163 n163 0.2773n
c163 n163 0 1.729f
r164 n163 m164 32.27
l164 m164 n164 1.339n
c164 n164 0 0.6598f
r165 n162 m165 20.55
l165 m165 n165 1.398n
c165 n165 0 12.49f
r166 n165 m166 7.111
l166 m166 n166 1.101n
c166 n166 0 0.6158f
r167 n164 m167 17.7
l167 m167 n167 0.4928n
c167 n167 0 0.5817f
r168 n165 m168 2.353
l168 m168 n168 0.5091n
c168 n168 0 0.7111f
r169 n167 m169 17.93
l169 m169 n169 1.302n
c169 n169 0 0.578f
r170 n168 m170 16.19
l170 m170 n170 1.42n
c170 n170 0 1.738f
r171 n168 m171 24.42
l171 m171 n171 0.1675n
c171 n171 0 1.195f
r172 n170 m172 4.742
l172 m172 n172 0.6753n
c172 n172 0 7.287f
r173 n170 m173 52.06
l173 m173 n173 0.551n
c173 n173 0 13.69f
r174 n171 m174 5.781
l174 m174 n174 0.238n
c174 n174 0 1.394f
r175 n174 m175 9.037
l175 m175 n175 0.3615n
c175 n175 0 15.54f
r176 n175 m176 85.4
l176 m176 n176 0.8643n
c176 n176 0 7.985f
r177 n175 m177 28.21
l177 m177 n177 0.8697n
c177 n177 0 2.112f
r178 n175 m178 7.281
l178 m178 n178 0.3826n
c178 n178 0 0.7835f
r179 n176 m179 29.76
l179 m179 n179 0.2099n
c179 n179 0 18.84f
r180 n177 m180 13.31
l180 m180 n180 0.2045n
c180 n180 0 19.92f
r181 n180 m181 10.64
l181 m181 n181 0.6689n
c181 n181 0 0.847f
r182 n180 m182 37.84
l182 m182 n182 0.1638n
c182 n182 0 9.351f
r183 n182 m183 7.59
l183 m183 n183 0.4521n
c183 n183 0 14.21f
r184 n182 m184 145.7
l184 m184 n184 1.443n
c184 n184 0 4.167f
.end
