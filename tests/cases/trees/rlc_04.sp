RLC tree rlc_04, 155 nodes, reach 2, written by tests/cases/trees/generate.py with seed 35: python3 tests/cases/trees/generate.py tests/cases/trees
vstep n0 0 1.8
rdriver n0 n1 420.8
c1 n1 0 1.752f
r2 n1 m2 67.48
l2 m2 n2 0.2468n
c2 n2 0 5.394f
r3 n2 m3 8.056
l3 m3 n3 0.1088n
c3 n3 0 8.006f
r4 n2 m4 39.68
l4 m4 n4 1.016n
c4 n4 0 19.3f
r5 n4 m5 6.512
l5 m5 n5 0.2195n
c5 n5 0 18.37f
r6 n5 m6 49.85
l6 m6 n6 0.1031n
c6 n6 0 0.9722f
r7 n5 m7 14.25
l7 m7 n7 0.1843n
c7 n7 0 6.809f
r8 n6 m8 88.32
l8 m8 n8 0.1388n
c8 n8 0 1.045f
r9 n7 m9 86.48
l9 m9 n9 0.1698n
c9 n9 0 14.35f
r10 n9 m10 103.8
l10 m10 n10 1.94n
c10 n10 0 10.88f
r11 n10 m11 22.13
l11 m11 n11 0.196n
c11 n11 0 0.7966f
r12 n11 m12 136.1
l12 m12 n12 0.9987n
c12 n12 0 7.079f
r13 n12 m13 3.661
l13 m13 n13 0.3898n
c13 n13 0 1.914f
r14 n12 m14 27.27
l14 m14 n14 0.2044n
c14 n14 0 17.64f
r15 n13 m15 4.013
l15 m15 n15 0.4824n
c15 n15 0 2.428f
r16 n15 m16 41.88
l16 m16 n16 0.3448n
c16 n16 0 0.6136f
r17 n16 m17 13.18
l17 m17 n17 0.1547n
c17 n17 0 11.31f
r18 n17 m18 7.461
l18 m18 n18 0.1821n
c18 n18 0 0.5641f
r19 n18 m19 93.86
l19 m19 n19 1.12n
c19 n19 0 1.063f
r20 n19 m20 25.03
l20 m20 n20 0.2223n
c20 n20 0 6.281f
r21 n20 m21 39.06
l21 m21 n21 0.9672n
c21 n21 0 0.9926f
r22 n21 m22 38.3
l22 m22 n22 0.2987n
c22 n22 0 4.782f
r23 n22 m23 15.09
l23 m23 n23 0.1027n
c23 n23 0 0.6215f
r24 n23 m24 19.91
l24 m24 n24 0.5976n
c24 n24 0 6.119f
r25 n23 m25 8.232
l25 m25 n25 1.817n
c25 n25 0 19.69f
r26 n24 m26 20.66
l26 m26 n26 0.3211n
c26 n26 0 2.891f
r27 n25 m27 112.6
l27 m27 n27 0.1929n
c27 n27 0 4.298f
r28 n26 m28 2.436
l28 m28 n28 0.1075n
c28 n28 0 1.725f
r29 n28 m29 5.843
l29 m29 n29 0.5408n
c29 n29 0 0.6358f
r30 n28 m30 13.68
l30 m30 n30 0.2795n
c30 n30 0 2.761f
r31 n30 m31 2.604
l31 m31 n31 1.811n
c31 n31 0 8.272f
r32 n31 m32 6.203
l32 m32 n32 0.3735n
c32 n32 0 18.12f
r33 n32 m33 99.87
l33 m33 n33 1.711n
c33 n33 0 2.009f
r34 n33 m34 10.28
l34 m34 n34 0.6664n
c34 n34 0 6.053f
r35 n33 m35 39.13
l35 m35 n35 1.509n
c35 n35 0 5.607f
r36 n35 m36 8.502
l36 m36 n36 0.16n
c36 n36 0 16.08f
r37 n36 m37 10.79
l37 m37 n37 0.2239n
c37 n37 0 4.836f
r38 n36 m38 18.67
l38 m38 n38 1.582n
c38 n38 0 18.96f
r39 n38 m39 2.252
l39 m39 n39 0.1032n
c39 n39 0 4.647f
r40 n39 m40 24.28
l40 m40 n40 0.1962n
c40 n40 0 7.431f
r41 n40 m41 11.02
l41 m41 n41 1.149n
c41 n41 0 1.992f
r42 n40 m42 2.27
l42 m42 n42 0.1075n
c42 n42 0 6.037f
r43 n42 m43 15.15
l43 m43 n43 1.88n
c43 n43 0 7.155f
r44 n43 m44 139.5
l44 m44 n44 0.4449n
c44 n44 0 11.87f
r45 n44 m45 27.72
l45 m45 n45 0.2665n
c45 n45 0 0.8239f
r46 n44 m46 3.809
l46 m46 n46 0.28n
c46 n46 0 17.34f
r47 n45 m47 123.9
l47 m47 n47 0.4153n
c47 n47 0 4.312f
r48 n47 m48 9.384
l48 m48 n48 0.3414n
c48 n48 0 0.5077f
r49 n48 m49 3.813
l49 m49 n49 1.493n
c49 n49 0 6.905f
r50 n49 m50 11.05
l50 m50 n50 0.409n
c50 n50 0 2.66f
r51 n50 m51 85.24
l51 m51 n51 0.3377n
c51 n51 0 0.7225f
r52 n51 m52 6.455
l52 m52 n52 0.3011n
c52 n52 0 1.764f
r53 n52 m53 32.58
l53 m53 n53 0.3847n
c53 n53 0 5.256f
r54 n53 m54 4.058
l54 m54 n54 0.3114n
c54 n54 0 12.68f
r55 n53 m55 10.99
l55 m55 n55 0.2762n
c55 n55 0 3.285f
r56 n55 m56 15.63
l56 m56 n56 1.319n
c56 n56 0 1.389f
r57 n55 m57 3.87
l57 m57 n57 0.3399n
c57 n57 0 16.31f
r58 n56 m58 8.04
l58 m58 n58 0.2289n
c58 n58 0 1.391f
r59 n58 m59 9.79
l59 m59 n59 0.3914n
c59 n59 0 5.35f
r60 n58 m60 19.29
l60 m60 n60 0.203n
c60 n60 0 3.137f
r61 n59 m61 6.37
l61 m61 n61 1.819n
c61 n61 0 0.5778f
r62 n60 m62 4.907
l62 m62 n62 1.421n
c62 n62 0 1.277f
r63 n61 m63 10.19
l63 m63 n63 0.2112n
c63 n63 0 14.34f
r64 n62 m64 4.484
l64 m64 n64 1.455n
c64 n64 0 9.49f
r65 n63 m65 77.07
l65 m65 n65 0.4579n
c65 n65 0 7.203f
r66 n64 m66 3.109
l66 m66 n66 0.8104n
c66 n66 0 16.29f
r67 n65 m67 4.155
l67 m67 n67 0.1689n
c67 n67 0 12.57f
r68 n66 m68 3.583
l68 m68 n68 1.887n
c68 n68 0 6.99f
r69 n68 m69 28.84
l69 m69 n69 0.6704n
c69 n69 0 14.41f
r70 n68 m70 124.1
l70 m70 n70 0.1474n
c70 n70 0 0.6751f
r71 n69 m71 97.43
l71 m71 n71 0.1574n
c71 n71 0 11.5f
r72 n70 m72 5.831
l72 m72 n72 0.182n
c72 n72 0 3.995f
r73 n72 m73 9.243
l73 m73 n73 0.2731n
c73 n73 0 2.534f
r74 n72 m74 2.009
l74 m74 n74 0.3362n
c74 n74 0 3.712f
r75 n74 m75 24.26
l75 m75 n75 1.738n
c75 n75 0 1.486f
r76 n75 m76 43.86
l76 m76 n76 0.13n
c76 n76 0 8.3f
r77 n75 m77 17.31
l77 m77 n77 0.187n
c77 n77 0 3.129f
r78 n77 m78 9.596
l78 m78 n78 0.4114n
c78 n78 0 1.158f
r79 n78 m79 7.096
l79 m79 n79 0.6414n
c79 n79 0 4.903f
r80 n79 m80 25.91
l80 m80 n80 0.5933n
c80 n80 0 14.49f
r81 n79 m81 43.56
l81 m81 n81 1.071n
c81 n81 0 19.53f
r82 n80 m82 37.22
l82 m82 n82 1.22n
c82 n82 0 7.428f
r83 n81 m83 9.229
l83 m83 n83 0.1059n
c83 n83 0 1.704f
r84 n83 m84 76.88
l84 m84 n84 0.1389n
c84 n84 0 1.449f
r85 n84 m85 4.185
l85 m85 n85 0.313n
c85 n85 0 2.05f
r86 n85 m86 3.437
l86 m86 n86 0.1489n
c86 n86 0 1.419f
r87 n85 m87 8.417
l87 m87 n87 1.292n
c87 n87 0 3.208f
r88 n86 m88 6.316
l88 m88 n88 0.4978n
c88 n88 0 0.6546f
r89 n88 m89 26.57
l89 m89 n89 0.3988n
c89 n89 0 1.178f
r90 n89 m90 2.411
l90 m90 n90 1.264n
c90 n90 0 0.5183f
r91 n89 m91 114.6
l91 m91 n91 1.026n
c91 n91 0 2.543f
r92 n90 m92 3.077
l92 m92 n92 1.039n
c92 n92 0 6.424f
r93 n92 m93 29.93
l93 m93 n93 0.8393n
c93 n93 0 0.6686f
r94 n92 m94 12.22
l94 m94 n94 1.146n
c94 n94 0 6.69f
r95 n94 m95 15.45
l95 m95 n95 0.6447n
c95 n95 0 1.235f
r96 n95 m96 3.703
l96 m96 n96 0.1856n
c96 n96 0 2.148f
r97 n95 m97 101.6
l97 m97 n97 0.5074n
c97 n97 0 0.5443f
r98 n96 m98 18.37
l98 m98 n98 1.148n
c98 n98 0 0.6954f
r99 n97 m99 7.108
l99 m99 n99 0.4104n
c99 n99 0 2.346f
r100 n99 m100 55.95
l100 m100 n100 1.832n
c100 n100 0 0.7069f
r101 n100 m101 71.1
l101 m101 n101 1.06n
c101 n101 0 4.861f
r102 n101 m102 9.949
l102 m102 n102 0.3868n
c102 n102 0 3.368f
r103 n101 m103 2.685
l103 m103 n103 0.1214n
c103 n103 0 13.2f
r104 n102 m104 18.44
l104 m104 n104 0.434n
c104 n104 0 0.5173f
r105 n103 m105 38.21
l105 m105 n105 0.9731n
c105 n105 0 18.08f
r106 n104 m106 14.3
l106 m106 n106 1.704n
c106 n106 0 18.61f
r107 n105 m107 4.019
l107 m107 n107 1.649n
c107 n107 0 8.357f
r108 n106 m108 78.34
l108 m108 n108 0.5935n
c108 n108 0 1.131f
r109 n108 m109 8.106
l109 m109 n109 0.1104n
c109 n109 0 2.416f
r110 n109 m110 10.01
l110 m110 n110 1.226n
c110 n110 0 7.159f
r111 n109 m111 2.726
l111 m111 n111 0.9141n
c111 n111 0 3.476f
r112 n111 m112 102.2
l112 m112 n112 0.1432n
c112 n112 0 3.407f
r113 n111 m113 67.97
l113 m113 n113 0.3152n
c113 n113 0 2.596f
r114 n113 m114 2.386
l114 m114 n114 0.2983n
c114 n114 0 1.405f
r115 n114 m115 39.19
l115 m115 n115 0.1084n
c115 n115 0 8.297f
r116 n115 m116 144.1
l116 m116 n116 0.8199n
c116 n116 0 18.8f
r117 n116 m117 13
l117 m117 n117 0.3012n
c117 n117 0 6.763f
r118 n117 m118 9.25
l118 m118 n118 0.1522n
c118 n118 0 16.9f
r119 n118 m119 105.3
l119 m119 n119 0.4221n
c119 n119 0 1.837f
r120 n119 m120 2.454
l120 m120 n120 0.166n
c120 n120 0 6.9f
r121 n120 m121 3.636
l121 m121 n121 0.1254n
c121 n121 0 2.471f
r122 n121 m122 10.27
l122 m122 n122 0.636n
c122 n122 0 6.231f
r123 n121 m123 4.53
l123 m123 n123 0.196n
c123 n123 0 1.386f
r124 n123 m124 66.72
l124 m124 n124 0.1365n
c124 n124 0 0.9744f
r125 n123 m125 27.81
l125 m125 n125 0.3462n
c125 n125 0 2.767f
r126 n125 m126 2.005
l126 m126 n126 0.5743n
c126 n126 0 15.42f
r127 n125 m127 3.05
l127 m127 n127 0.2064n
c127 n127 0 13.23f
r128 n126 m128 16.87
l128 m128 n128 1.606n
c128 n128 0 6.926f
r129 n127 m129 115.9
l129 m129 n129 1.098n
c129 n129 0 0.5386f
r130 n128 m130 26.64
l130 m130 n130 1.099n
c130 n130 0 3.247f
r131 n130 m131 113.9
l131 m131 n131 0.1341n
c131 n131 0 3.346f
r132 n131 m132 25.49
l132 m132 n132 0.2892n
c132 n132 0 19.69f
r133 n131 m133 135.7
l133 m133 n133 0.286n
c133 n133 0 0.5493f
r134 n133 m134 4.472
l134 m134 n134 0.1565n
c134 n134 0 2.26f
r135 n134 m135 4.154
l135 m135 n135 0.1446n
c135 n135 0 5.015f
r136 n134 m136 16.57
l136 m136 n136 0.6953n
c136 n136 0 0.7844f
r137 n135 m137 12.16
l137 m137 n137 0.9925n
c137 n137 0 18.94f
r138 n136 m138 2.736
l138 m138 n138 0.1169n
c138 n138 0 1.01f
r139 n137 m139 9.293
l139 m139 n139 1.369n
c139 n139 0 2.248f
r140 n138 m140 14.57
l140 m140 n140 0.1282n
c140 n140 0 19.86f
r141 n139 m141 2.27
l141 m141 n141 1.256n
c141 n141 0 16.28f
r142 n141 m142 61.92
l142 m142 n142 0.5276n
c142 n142 0 0.5591f
r143 n142 m143 8.14
l143 m143 n143 0.3355n
c143 n143 0 0.5535f
r144 n143 m144 26.96
l144 m144 n144 0.9686n
c144 n144 0 0.5734f
r145 n143 m145 3.907
l145 m145 n145 0.5705n
c145 n145 0 0.5138f
r146 n145 m146 47.66
l146 m146 n146 1.399n
c146 n146 0 7.639f
r147 n145 m147 3.47
l147 m147 n147 0.3391n
c147 n147 0 1.064f
r148 n146 m148 114.4
l148 m148 n148 0.5574n
c148 n148 0 0.6764f
r149 n147 m149 12.18
l149 m149 n149 0.3132n
c149 n149 0 20f
r150 n148 m150 3.247
l150 m150 n150 0.1685n
c150 n150 0 1.561f
r151 n150 m151 126.2
l151 m151 n151 0.7068n
c151 n151 0 0.5167f
r152 n150 m152 82.35
l152 m152 n152 0.2947n
c152 n152 0 3.733f
r153 n151 m153 38.91
l153 m153 n153 1.895n
c153 n153 0 7.26f
r154 n153 m154 92.42
l154 m154 n154 0.1644n
c154 n154 0 3.982f
r155 n154 m155 102.5
l155 m155 n155 0.6609n
c155 n155 0 2.391f
.end
