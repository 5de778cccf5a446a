RLC tree rlc_13, 119 nodes, reach 10, written by tests/cases/trees/generate.py with seed 35: python3 tests/cases/trees/generate.py tests/cases/trees
vstep n0 0 1.8
rdriver n0 n1 273.5
c1 n1 0 16.59f
r2 n1 m2 4.399
l2 m2 n2 1.595n
c2 n2 0 2.68f
r3 n2 m3 87.9
l3 m3 n3 0.1687n
c3 n3 0 1.753f
r4 n2 m4 7.619
l4 m4 n4 0.1361n
c4 n4 0 1.677f
r5 n2 m5 55.16
l5 m5 n5 0.6479n
c5 n5 0 0.7729f
r6 n2 m6 78.84
l6 m6 n6 1.113n
c6 n6 0 0.5268f
r7 n5 m7 48.45
l7 m7 n7 1.931n
c7 n7 0 7.255f
r8 n6 m8 3.928
l8 m8 n8 1.096n
c8 n8 0 0.9655f
r9 n5 m9 15.41
l9 m9 n9 0.2359n
c9 n9 0 0.5254f
r10 n9 m10 8.075
l10 m10 n10 0.833n
c10 n10 0 4.597f
r11 n3 m11 13.96
l11 m11 n11 0.2318n
c11 n11 0 0.8534f
r12 n6 m12 6.723
l12 m12 n12 0.2282n
c12 n12 0 11.8f
r13 n9 m13 3.828
l13 m13 n13 0.3208n
c13 n13 0 0.9848f
r14 n6 m14 9.184
l14 m14 n14 0.1245n
c14 n14 0 1.125f
r15 n9 m15 7.529
l15 m15 n15 0.2195n
c15 n15 0 1.911f
r16 n14 m16 51.15
l16 m16 n16 0.2367n
c16 n16 0 12.64f
r17 n12 m17 9.465
l17 m17 n17 0.8075n
c17 n17 0 2.028f
r18 n9 m18 17.47
l18 m18 n18 0.3348n
c18 n18 0 4.476f
r19 n13 m19 3.656
l19 m19 n19 1.345n
c19 n19 0 1.023f
r20 n12 m20 29.89
l20 m20 n20 0.2191n
c20 n20 0 3.248f
r21 n17 m21 2.241
l21 m21 n21 0.4436n
c21 n21 0 7.958f
r22 n21 m22 15.18
l22 m22 n22 1.909n
c22 n22 0 0.8255f
r23 n13 m23 18.65
l23 m23 n23 0.2656n
c23 n23 0 3.767f
r24 n17 m24 25.12
l24 m24 n24 0.6615n
c24 n24 0 7.44f
r25 n15 m25 4.129
l25 m25 n25 0.4928n
c25 n25 0 4.833f
r26 n22 m26 2.597
l26 m26 n26 0.2521n
c26 n26 0 4.154f
r27 n21 m27 106.4
l27 m27 n27 0.3016n
c27 n27 0 0.9183f
r28 n24 m28 12.09
l28 m28 n28 0.7264n
c28 n28 0 4.623f
r29 n20 m29 3.075
l29 m29 n29 1.438n
c29 n29 0 0.9612f
r30 n24 m30 8.126
l30 m30 n30 0.7381n
c30 n30 0 1.643f
r31 n21 m31 27.31
l31 m31 n31 1.473n
c31 n31 0 1.289f
r32 n29 m32 2.411
l32 m32 n32 0.2257n
c32 n32 0 0.8421f
r33 n26 m33 7.741
l33 m33 n33 0.3038n
c33 n33 0 0.5675f
r34 n32 m34 90.97
l34 m34 n34 0.1048n
c34 n34 0 0.8642f
r35 n31 m35 37.61
l35 m35 n35 0.6875n
c35 n35 0 0.7743f
r36 n28 m36 3.233
l36 m36 n36 0.4957n
c36 n36 0 1.573f
r37 n27 m37 48.21
l37 m37 n37 1.96n
c37 n37 0 1.196f
r38 n35 m38 68.16
l38 m38 n38 1.016n
c38 n38 0 1.321f
r39 n32 m39 47.52
l39 m39 n39 0.1497n
c39 n39 0 1.116f
r40 n30 m40 35.98
l40 m40 n40 1.157n
c40 n40 0 7.136f
r41 n39 m41 27.47
l41 m41 n41 0.2855n
c41 n41 0 9.56f
r42 n32 m42 3.64
l42 m42 n42 0.1419n
c42 n42 0 1.134f
r43 n35 m43 3.368
l43 m43 n43 1.701n
c43 n43 0 15.5f
r44 n38 m44 11.14
l44 m44 n44 1.542n
c44 n44 0 5.888f
r45 n39 m45 2.245
l45 m45 n45 1.356n
c45 n45 0 7.077f
r46 n43 m46 16.99
l46 m46 n46 0.5032n
c46 n46 0 16.9f
r47 n40 m47 42.21
l47 m47 n47 1.413n
c47 n47 0 0.6587f
r48 n44 m48 3.85
l48 m48 n48 0.1526n
c48 n48 0 8.023f
r49 n40 m49 2.376
l49 m49 n49 0.7262n
c49 n49 0 0.6843f
r50 n40 m50 31.81
l50 m50 n50 1.361n
c50 n50 0 1.368f
r51 n46 m51 65
l51 m51 n51 0.2899n
c51 n51 0 15.01f
r52 n42 m52 2.63
l52 m52 n52 0.2439n
c52 n52 0 2.201f
r53 n49 m53 149.2
l53 m53 n53 0.4644n
c53 n53 0 0.9642f
r54 n46 m54 2.921
l54 m54 n54 0.2417n
c54 n54 0 0.6339f
r55 n52 m55 6.078
l55 m55 n55 0.8515n
c55 n55 0 0.8616f
r56 n50 m56 126.5
l56 m56 n56 0.2697n
c56 n56 0 16.37f
r57 n47 m57 29.07
l57 m57 n57 0.2069n
c57 n57 0 0.7217f
r58 n57 m58 5.954
l58 m58 n58 0.9227n
c58 n58 0 1.968f
r59 n55 m59 32.93
l59 m59 n59 1.256n
c59 n59 0 7.843f
r60 n56 m60 12.62
l60 m60 n60 0.3765n
c60 n60 0 11f
r61 n52 m61 40.21
l61 m61 n61 0.3595n
c61 n61 0 1.986f
r62 n54 m62 3.666
l62 m62 n62 0.1812n
c62 n62 0 1.94f
r63 n55 m63 30.12
l63 m63 n63 0.1961n
c63 n63 0 15.42f
r64 n61 m64 15.8
l64 m64 n64 0.1635n
c64 n64 0 3.134f
r65 n62 m65 78.64
l65 m65 n65 1.261n
c65 n65 0 1.789f
r66 n59 m66 43.47
l66 m66 n66 0.2367n
c66 n66 0 1.749f
r67 n59 m67 9.15
l67 m67 n67 0.1677n
c67 n67 0 16.34f
r68 n65 m68 111.6
l68 m68 n68 0.2056n
c68 n68 0 5.541f
r69 n63 m69 8.393
l69 m69 n69 1.413n
c69 n69 0 12.32f
r70 n66 m70 87.9
l70 m70 n70 0.4748n
c70 n70 0 11.13f
r71 n68 m71 105.5
l71 m71 n71 0.3593n
c71 n71 0 0.5699f
r72 n63 m72 4.52
l72 m72 n72 0.3006n
c72 n72 0 5.876f
r73 n67 m73 78.95
l73 m73 n73 1.05n
c73 n73 0 1.527f
r74 n73 m74 5.026
l74 m74 n74 0.1204n
c74 n74 0 19.35f
r75 n73 m75 48.19
l75 m75 n75 0.2313n
c75 n75 0 0.6118f
r76 n69 m76 126.3
l76 m76 n76 1.462n
c76 n76 0 0.6882f
r77 n76 m77 4.53
l77 m77 n77 0.788n
c77 n77 0 1.286f
r78 n75 m78 5.22
l78 m78 n78 0.5167n
c78 n78 0 16.19f
r79 n71 m79 18.61
l79 m79 n79 0.9339n
c79 n79 0 6.86f
r80 n76 m80 43.71
l80 m80 n80 0.1744n
c80 n80 0 3.61f
r81 n74 m81 4.721
l81 m81 n81 1.019n
c81 n81 0 1.186f
r82 n75 m82 4.194
l82 m82 n82 0.1676n
c82 n82 0 4.222f
r83 n75 m83 41.01
l83 m83 n83 0.6394n
c83 n83 0 5.513f
r84 n78 m84 119.3
l84 m84 n84 0.5465n
c84 n84 0 0.6598f
r85 n77 m85 79.35
l85 m85 n85 1.534n
c85 n85 0 7.457f
r86 n82 m86 14.55
l86 m86 n86 1.383n
c86 n86 0 9.472f
r87 n78 m87 4.912
l87 m87 n87 0.5516n
c87 n87 0 0.6625f
r88 n83 m88 7.711
l88 m88 n88 0.2206n
c88 n88 0 0.6597f
r89 n88 m89 10.94
l89 m89 n89 1.365n
c89 n89 0 7.702f
r90 n83 m90 28.35
l90 m90 n90 0.9059n
c90 n90 0 3.506f
r91 n83 m91 15.84
l91 m91 n91 0.1467n
c91 n91 0 2.132f
r92 n88 m92 130.4
l92 m92 n92 0.658n
c92 n92 0 0.7021f
r93 n89 m93 7.515
l93 m93 n93 0.2165n
c93 n93 0 1.47f
r94 n90 m94 21.14
l94 m94 n94 0.1185n
c94 n94 0 14.81f
r95 n86 m95 8.748
l95 m95 n95 0.1158n
c95 n95 0 1.253f
r96 n94 m96 2.334
l96 m96 n96 1.047n
c96 n96 0 13.28f
r97 n93 m97 44.26
l97 m97 n97 0.1142n
c97 n97 0 13.38f
r98 n88 m98 3.045
l98 m98 n98 1.286n
c98 n98 0 1.396f
r99 n90 m99 2.721
l99 m99 n99 0.7188n
c99 n99 0 0.714f
r100 n96 m100 8.225
l100 m100 n100 0.2128n
c100 n100 0 5.394f
r101 n100 m101 89.95
l101 m101 n101 1.419n
c101 n101 0 4.92f
r102 n99 m102 2.792
l102 m102 n102 0.1445n
c102 n102 0 3.863f
r103 n100 m103 34.65
l103 m103 n103 0.3914n
c103 n103 0 0.8534f
r104 n102 m104 2.062
l104 m104 n104 0.1181n
c104 n104 0 0.8417f
r105 n104 m105 11.65
l105 m105 n105 0.4322n
c105 n105 0 13.14f
r106 n98 m106 108.4
l106 m106 n106 0.5361n
c106 n106 0 15f
r107 n97 m107 130.8
l107 m107 n107 0.3683n
c107 n107 0 12.02f
r108 n105 m108 46.47
l108 m108 n108 0.7598n
c108 n108 0 1.21f
r109 n99 m109 10.79
l109 m109 n109 0.386n
c109 n109 0 8.179f
r110 n104 m110 9.601
l110 m110 n110 1.536n
c110 n110 0 0.868f
r111 n102 m111 14.07
l111 m111 n111 0.1237n
c111 n111 0 0.8634f
r112 n107 m112 2.116
l112 m112 n112 0.5314n
c112 n112 0 19.1f
r113 n111 m113 2.093
l113 m113 n113 1.378n
c113 n113 0 12.57f
r114 n106 m114 22.32
l114 m114 n114 0.1047n
c114 n114 0 1.782f
r115 n113 m115 2.89
l115 m115 n115 0.1386n
c115 n115 0 8.724f
r116 n113 m116 6.202
l116 m116 n116 0.1918n
c116 n116 0 11.25f
r117 n115 m117 20.82
l117 m117 n117 0.4005n
c117 n117 0 8.104f
r118 n108 m118 13.45
l118 m118 n118 1.028n
c118 n118 0 1.095f
r119 n109 m119 32.87
l119 m119 n119 1.011n
c119 n119 0 1.494f
.end
