RLC tree rlc_12, 178 nodes, reach 1, written by tests/cases/trees/generate.py with seed 35: python3 tests/cases/trees/generate.py tests/cases/trees
vstep n0 0 1.8
rdriver n0 n1 86.88
c1 n1 0 5.996f
r2 n1 m2 2.107
l2 m2 n2 0.8335n
c2 n2 0 14.24f
r3 n2 m3 6.091
l3 m3 n3 0.5853n
c3 n3 0 7.095f
r4 n3 m4 47.78
l4 m4 n4 0.4717n
c4 n4 0 1.367f
r5 n4 m5 5.796
l5 m5 n5 0.2138n
c5 n5 0 10.87f
r6 n5 m6 3.083
l6 m6 n6 0.4329n
c6 n6 0 2.088f
r7 n6 m7 44.26
l7 m7 n7 1.323n
c7 n7 0 7.095f
r8 n7 m8 12.08
l8 m8 n8 0.5181n
c8 n8 0 2.069f
r9 n8 m9 7.482
l9 m9 n9 0.1476n
c9 n9 0 7.423f
r10 n9 m10 5.864
l10 m10 n10 0.3441n
c10 n10 0 17.1f
r11 n10 m11 72.9
l11 m11 n11 0.6803n
c11 n11 0 1.105f
r12 n11 m12 116.1
l12 m12 n12 0.1692n
c12 n12 0 18.52f
r13 n12 m13 18.01
l13 m13 n13 1.755n
c13 n13 0 0.784f
r14 n13 m14 25.84
l14 m14 n14 0.6178n
c14 n14 0 6.4f
r15 n14 m15 3.073
l15 m15 n15 1.306n
c15 n15 0 6.248f
r16 n15 m16 17.86
l16 m16 n16 0.8612n
c16 n16 0 1.492f
r17 n16 m17 124.4
l17 m17 n17 0.4062n
c17 n17 0 1.436f
r18 n17 m18 61.08
l18 m18 n18 1.808n
c18 n18 0 9.794f
r19 n18 m19 10.92
l19 m19 n19 1.472n
c19 n19 0 2.661f
r20 n19 m20 16.92
l20 m20 n20 0.1552n
c20 n20 0 6.038f
r21 n20 m21 29.12
l21 m21 n21 0.2094n
c21 n21 0 2.569f
r22 n21 m22 2.38
l22 m22 n22 0.2009n
c22 n22 0 16.63f
r23 n22 m23 135.5
l23 m23 n23 1.02n
c23 n23 0 2.539f
r24 n23 m24 12.4
l24 m24 n24 0.1857n
c24 n24 0 2.451f
r25 n24 m25 26.37
l25 m25 n25 1.45n
c25 n25 0 1.654f
r26 n25 m26 33.98
l26 m26 n26 0.2994n
c26 n26 0 12.55f
r27 n26 m27 54.72
l27 m27 n27 0.938n
c27 n27 0 1.485f
r28 n27 m28 51.96
l28 m28 n28 0.5394n
c28 n28 0 1.254f
r29 n28 m29 40.4
l29 m29 n29 0.1124n
c29 n29 0 4.057f
r30 n29 m30 6.59
l30 m30 n30 0.4844n
c30 n30 0 3.954f
r31 n30 m31 33.4
l31 m31 n31 0.3673n
c31 n31 0 1.085f
r32 n31 m32 7.574
l32 m32 n32 0.7573n
c32 n32 0 8.337f
r33 n32 m33 18.13
l33 m33 n33 0.3086n
c33 n33 0 0.7281f
r34 n33 m34 12.74
l34 m34 n34 0.6586n
c34 n34 0 1.184f
r35 n34 m35 63.32
l35 m35 n35 0.1116n
c35 n35 0 8.286f
r36 n35 m36 6.339
l36 m36 n36 0.2894n
c36 n36 0 0.678f
r37 n36 m37 69.68
l37 m37 n37 0.1189n
c37 n37 0 4.99f
r38 n37 m38 3.705
l38 m38 n38 0.9038n
c38 n38 0 13.51f
r39 n38 m39 3.461
l39 m39 n39 0.1875n
c39 n39 0 0.5129f
r40 n39 m40 97.77
l40 m40 n40 1.795n
c40 n40 0 1.49f
r41 n40 m41 10.41
l41 m41 n41 0.1212n
c41 n41 0 1.075f
r42 n41 m42 6.791
l42 m42 n42 0.4343n
c42 n42 0 1.419f
r43 n42 m43 90.8
l43 m43 n43 0.782n
c43 n43 0 0.5041f
r44 n43 m44 10.64
l44 m44 n44 0.3842n
c44 n44 0 8.839f
r45 n44 m45 48
l45 m45 n45 1.259n
c45 n45 0 4.324f
r46 n45 m46 31.22
l46 m46 n46 0.885n
c46 n46 0 2.065f
r47 n46 m47 101.9
l47 m47 n47 0.3305n
c47 n47 0 2.569f
r48 n47 m48 85.41
l48 m48 n48 0.4909n
c48 n48 0 18.06f
r49 n48 m49 42.48
l49 m49 n49 1.063n
c49 n49 0 0.9396f
r50 n49 m50 20.81
l50 m50 n50 1.094n
c50 n50 0 1.136f
r51 n50 m51 78.89
l51 m51 n51 0.3983n
c51 n51 0 17.81f
r52 n51 m52 2.79
l52 m52 n52 1.417n
c52 n52 0 0.7358f
r53 n52 m53 20.9
l53 m53 n53 0.3132n
c53 n53 0 2.018f
r54 n53 m54 43.67
l54 m54 n54 1.93n
c54 n54 0 4.453f
r55 n54 m55 142.1
l55 m55 n55 1.439n
c55 n55 0 0.7121f
r56 n55 m56 5.519
l56 m56 n56 1.376n
c56 n56 0 10.23f
r57 n56 m57 8.753
l57 m57 n57 0.1746n
c57 n57 0 4.043f
r58 n57 m58 4.575
l58 m58 n58 0.4637n
c58 n58 0 2.732f
r59 n58 m59 4.819
l59 m59 n59 1.57n
c59 n59 0 1.009f
r60 n59 m60 6.905
l60 m60 n60 0.6631n
c60 n60 0 2.715f
r61 n60 m61 22.92
l61 m61 n61 0.2525n
c61 n61 0 2.255f
r62 n61 m62 3.156
l62 m62 n62 0.2703n
c62 n62 0 19.19f
r63 n62 m63 125.3
l63 m63 n63 0.2736n
c63 n63 0 2.587f
r64 n63 m64 32.4
l64 m64 n64 0.8416n
c64 n64 0 3.828f
r65 n64 m65 5.967
l65 m65 n65 0.2646n
c65 n65 0 14.42f
r66 n65 m66 7.869
l66 m66 n66 1.095n
c66 n66 0 2.502f
r67 n66 m67 3.079
l67 m67 n67 0.204n
c67 n67 0 1.243f
r68 n67 m68 87.16
l68 m68 n68 0.538n
c68 n68 0 6.315f
r69 n68 m69 116.5
l69 m69 n69 0.7432n
c69 n69 0 3.151f
r70 n69 m70 2.28
l70 m70 n70 0.9294n
c70 n70 0 0.54f
r71 n70 m71 23.22
l71 m71 n71 1.302n
c71 n71 0 1.267f
r72 n71 m72 7.611
l72 m72 n72 0.4736n
c72 n72 0 3.726f
r73 n72 m73 2.89
l73 m73 n73 1.807n
c73 n73 0 10.37f
r74 n73 m74 3.023
l74 m74 n74 0.1149n
c74 n74 0 17.14f
r75 n74 m75 9.348
l75 m75 n75 0.8832n
c75 n75 0 2.054f
r76 n75 m76 7.378
l76 m76 n76 1.047n
c76 n76 0 0.6753f
r77 n76 m77 3.523
l77 m77 n77 0.1722n
c77 n77 0 17.89f
r78 n77 m78 9.125
l78 m78 n78 0.3946n
c78 n78 0 1.557f
r79 n78 m79 48.3
l79 m79 n79 1.004n
c79 n79 0 18.58f
r80 n79 m80 70.77
l80 m80 n80 1.861n
c80 n80 0 8.048f
r81 n80 m81 5.667
l81 m81 n81 0.1171n
c81 n81 0 0.5506f
r82 n81 m82 22.56
l82 m82 n82 1.918n
c82 n82 0 12.89f
r83 n82 m83 8.974
l83 m83 n83 1.581n
c83 n83 0 6.324f
r84 n83 m84 2.213
l84 m84 n84 1.585n
c84 n84 0 1.042f
r85 n84 m85 6.441
l85 m85 n85 1.332n
c85 n85 0 1.097f
r86 n85 m86 66.97
l86 m86 n86 0.433n
c86 n86 0 0.9914f
r87 n86 m87 3.425
l87 m87 n87 0.2077n
c87 n87 0 9.114f
r88 n87 m88 24.7
l88 m88 n88 1.162n
c88 n88 0 18.1f
r89 n88 m89 7.57
l89 m89 n89 0.6052n
c89 n89 0 3.838f
r90 n89 m90 18.27
l90 m90 n90 0.8674n
c90 n90 0 0.5811f
r91 n90 m91 4.95
l91 m91 n91 0.6365n
c91 n91 0 0.5206f
r92 n91 m92 132.3
l92 m92 n92 0.109n
c92 n92 0 5.716f
r93 n92 m93 19.68
l93 m93 n93 0.1527n
c93 n93 0 3.643f
r94 n93 m94 12.29
l94 m94 n94 0.2075n
c94 n94 0 1.43f
r95 n94 m95 31.55
l95 m95 n95 0.2942n
c95 n95 0 3.009f
r96 n95 m96 2.041
l96 m96 n96 0.1981n
c96 n96 0 15.61f
r97 n96 m97 5.22
l97 m97 n97 0.1156n
c97 n97 0 5.325f
r98 n97 m98 7.46
l98 m98 n98 0.6582n
c98 n98 0 5.471f
r99 n98 m99 53.7
l99 m99 n99 0.3264n
c99 n99 0 5.038f
r100 n99 m100 2.412
l100 m100 n100 0.1557n
c100 n100 0 4.049f
r101 n100 m101 22.68
l101 m101 n101 1.535n
c101 n101 0 1.447f
r102 n101 m102 16.37
l102 m102 n102 0.8836n
c102 n102 0 1.551f
r103 n102 m103 74.05
l103 m103 n103 0.6189n
c103 n103 0 2.166f
r104 n103 m104 72.73
l104 m104 n104 0.3861n
c104 n104 0 1.624f
r105 n104 m105 23.11
l105 m105 n105 0.3996n
c105 n105 0 0.6879f
r106 n105 m106 35.28
l106 m106 n106 0.2309n
c106 n106 0 1.767f
r107 n106 m107 69
l107 m107 n107 0.1223n
c107 n107 0 1.7f
r108 n107 m108 8.952
l108 m108 n108 0.2723n
c108 n108 0 1.341f
r109 n108 m109 6.159
l109 m109 n109 0.1425n
c109 n109 0 0.7696f
r110 n109 m110 6.57
l110 m110 n110 0.1003n
c110 n110 0 4.515f
r111 n110 m111 24
l111 m111 n111 0.6282n
c111 n111 0 9.561f
r112 n111 m112 48.69
l112 m112 n112 0.1458n
c112 n112 0 3.871f
r113 n112 m113 29.12
l113 m113 n113 1.991n
c113 n113 0 2.663f
r114 n113 m114 13.23
l114 m114 n114 1.21n
c114 n114 0 11.74f
r115 n114 m115 84.04
l115 m115 n115 0.4556n
c115 n115 0 3.282f
r116 n115 m116 7.545
l116 m116 n116 0.7516n
c116 n116 0 1.499f
r117 n116 m117 21.12
l117 m117 n117 0.1652n
c117 n117 0 8.56f
r118 n117 m118 44.95
l118 m118 n118 0.6028n
c118 n118 0 5.913f
r119 n118 m119 33.7
l119 m119 n119 0.5282n
c119 n119 0 1.921f
r120 n119 m120 31.32
l120 m120 n120 1.422n
c120 n120 0 2.496f
r121 n120 m121 7.534
l121 m121 n121 1.811n
c121 n121 0 13.32f
r122 n121 m122 46.48
l122 m122 n122 0.5088n
c122 n122 0 1.905f
r123 n122 m123 29.89
l123 m123 n123 0.1483n
c123 n123 0 4.757f
r124 n123 m124 19.01
l124 m124 n124 0.411n
c124 n124 0 19.32f
r125 n124 m125 125.2
l125 m125 n125 0.4802n
c125 n125 0 16.29f
r126 n125 m126 8.034
l126 m126 n126 1.248n
c126 n126 0 7.601f
r127 n126 m127 68.48
l127 m127 n127 0.22n
c127 n127 0 1.126f
r128 n127 m128 5.332
l128 m128 n128 1.191n
c128 n128 0 13.15f
r129 n128 m129 7.278
l129 m129 n129 0.4272n
c129 n129 0 0.7204f
r130 n129 m130 3.99
l130 m130 n130 1.615n
c130 n130 0 13.88f
r131 n130 m131 36.4
l131 m131 n131 0.1871n
c131 n131 0 7.11f
r132 n131 m132 80.14
l132 m132 n132 0.3188n
c132 n132 0 8.54f
r133 n132 m133 63
l133 m133 n133 0.2372n
c133 n133 0 0.6592f
r134 n133 m134 65.6
l134 m134 n134 1.374n
c134 n134 0 2.092f
r135 n134 m135 28.22
l135 m135 n135 0.2118n
c135 n135 0 0.5792f
r136 n135 m136 51.59
l136 m136 n136 0.3616n
c136 n136 0 4.133f
r137 n136 m137 13.19
l137 m137 n137 0.4611n
c137 n137 0 12.72f
r138 n137 m138 5.463
l138 m138 n138 0.2841n
c138 n138 0 3.293f
r139 n138 m139 118.4
l139 m139 n139 0.4084n
c139 n139 0 2.601f
r140 n139 m140 71.01
l140 m140 n140 1.699n
c140 n140 0 10.92f
r141 n140 m141 3.216
l141 m141 n141 0.6873n
c141 n141 0 10.82f
r142 n141 m142 52.86
l142 m142 n142 0.7091n
c142 n142 0 6.282f
r143 n142 m143 116.9
l143 m143 n143 1.101n
c143 n143 0 2.473f
r144 n143 m144 22.82
l144 m144 n144 0.4771n
c144 n144 0 9.708f
r145 n144 m145 11.35
l145 m145 n145 0.1733n
c145 n145 0 11.87f
r146 n145 m146 2.615
l146 m146 n146 1.752n
c146 n146 0 9.147f
r147 n146 m147 52.15
l147 m147 n147 0.222n
c147 n147 0 0.6339f
r148 n147 m148 2.126
l148 m148 n148 0.5197n
c148 n148 0 1.261f
r149 n148 m149 6.819
l149 m149 n149 0.4671n
c149 n149 0 1.707f
r150 n149 m150 13.19
l150 m150 n150 1.345n
c150 n150 0 2.076f
r151 n150 m151 3.987
l151 m151 n151 1.758n
c151 n151 0 0.6725f
r152 n151 m152 7.619
l152 m152 n152 1.829n
c152 n152 0 3.95f
r153 n152 m153 2.816
l153 m153 n153 0.1119n
c153 n153 0 10.93f
r154 n153 m154 2.941
l154 m154 n154 1.956n
c154 n154 0 1.097f
r155 n154 m155 2.106
l155 m155 n155 0.8651n
c155 n155 0 0.7985f
r156 n155 m156 2.061
l156 m156 n156 0.1426n
c156 n156 0 3.85f
r157 n156 m157 117.7
l157 m157 n157 0.1549n
c157 n157 0 17.46f
r158 n157 m158 43.26
l158 m158 n158 0.9791n
c158 n158 0 12.56f
r159 n158 m159 14.28
l159 m159 n159 0.7744n
c159 n159 0 8.086f
r160 n159 m160 5.336
l160 m160 n160 0.23n
c160 n160 0 1.913f
r161 n160 m161 116.7
l161 m161 n161 0.1352n
c161 n161 0 7.533f
r162 n161 m162 35.3
l162 m162 n162 0.6631n
c162 n162 0 11.98f
r163 n162 m163 5.349
l163 m163 n163 0.1476n
c163 n163 0 0.9257f
r164 n163 m164 5.658
l164 m164 n164 0.1482n
c164 n164 0 4.054f
r165 n164 m165 11.38
l165 m165 n165 0.1548n
c165 n165 0 0.9199f
r166 n165 m166 23.76
l166 m166 n166 0.2963n
c166 n166 0 7.952f
r167 n166 m167 3.243
l167 m167 n167 0.1756n
c167 n167 0 0.983f
r168 n167 m168 2.137
l168 m168 n168 0.8325n
c168 n168 0 13.5f
r169 n168 m169 32.76
l169 m169 n169 1.587n
c169 n169 0 6.258f
r170 n169 m170 27.62
l170 m170 n170 0.354n
c170 n170 0 1.666f
r171 n170 m171 118.9
l171 m171 n171 0.5455n
c171 n171 0 1.784f
r172 n171 m172 12.16
l172 m172 n172 0.5572n
c172 n172 0 10.33f
r173 n172 m173 5.743
l173 m173 n173 0.4998n
c173 n173 0 16.01f
r174 n173 m174 18.87
l174 m174 n174 0.1042n
c174 n174 0 0.6081f
r175 n174 m175 29.89
l175 m175 n175 0.3265n
c175 n175 0 3.876f
r176 n175 m176 13.68
l176 m176 n176 0.4218n
c176 n176 0 3.503f
r177 n176 m177 3.988
l177 m177 n177 0.2704n
c177 n177 0 0.6323f
r178 n177 m178 14.41
l178 m178 n178 0.1996n
c178 n178 0 3.912f
.end
