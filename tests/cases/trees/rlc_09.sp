RLC tree rlc_09, 83 nodes, reach 2, written by tests/cases/trees/generate.py with seed 35: python3 tests/cases/trees/generate.py tests/cases/trees
vstep n0 0 1.8
rdriver n0 n1 10.38
c1 n1 0 11.13f
r2 n1 m2 2.53
l2 m2 n2 1.367n
c2 n2 0 5.941f
r3 n1 m3 63.53
l3 m3 n3 0.1049n
c3 n3 0 5.253f
r4 n3 m4 4.859
l4 m4 n4 0.3585n
c4 n4 0 1.407f
r5 n4 m5 65.44
l5 m5 n5 1.505n
c5 n5 0 18.94f
r6 n5 m6 75.43
l6 m6 n6 1.776n
c6 n6 0 2.502f
r7 n5 m7 3.242
l7 m7 n7 0.7483n
c7 n7 0 13.44f
r8 n7 m8 2.968
l8 m8 n8 0.2818n
c8 n8 0 1.096f
r9 n7 m9 2.485
l9 m9 n9 0.1053n
c9 n9 0 1.743f
r10 n9 m10 8.702
l10 m10 n10 0.6637n
c10 n10 0 2.304f
r11 n10 m11 78.21
l11 m11 n11 1.159n
c11 n11 0 5.273f
r12 n10 m12 61.74
l12 m12 n12 1.172n
c12 n12 0 0.779f
r13 n11 m13 43.43
l13 m13 n13 0.2725n
c13 n13 0 2.898f
r14 n13 m14 45.27
l14 m14 n14 1.467n
c14 n14 0 18.44f
r15 n13 m15 2.526
l15 m15 n15 0.3997n
c15 n15 0 2.475f
r16 n15 m16 3.821
l16 m16 n16 1.391n
c16 n16 0 4.554f
r17 n16 m17 2.295
l17 m17 n17 0.1049n
c17 n17 0 1.177f
r18 n17 m18 35.31
l18 m18 n18 1.053n
c18 n18 0 4.032f
r19 n18 m19 8.875
l19 m19 n19 1.222n
c19 n19 0 1.113f
r20 n18 m20 69.86
l20 m20 n20 0.2909n
c20 n20 0 2.749f
r21 n19 m21 97.21
l21 m21 n21 1.843n
c21 n21 0 6.449f
r22 n21 m22 115
l22 m22 n22 0.3726n
c22 n22 0 4.939f
r23 n21 m23 51.8
l23 m23 n23 0.3657n
c23 n23 0 11.81f
r24 n23 m24 2.191
l24 m24 n24 1.913n
c24 n24 0 5.585f
r25 n23 m25 40.65
l25 m25 n25 0.2082n
c25 n25 0 7.947f
r26 n24 m26 21.89
l26 m26 n26 0.5183n
c26 n26 0 2.447f
r27 n26 m27 3.303
l27 m27 n27 0.2736n
c27 n27 0 12.41f
r28 n27 m28 53.11
l28 m28 n28 1.578n
c28 n28 0 10.81f
r29 n28 m29 8.581
l29 m29 n29 0.5848n
c29 n29 0 0.704f
r30 n28 m30 11.52
l30 m30 n30 0.2162n
c30 n30 0 8.862f
r31 n29 m31 15.89
l31 m31 n31 0.7204n
c31 n31 0 3.271f
r32 n31 m32 23.13
l32 m32 n32 0.1371n
c32 n32 0 5.079f
r33 n31 m33 4.674
l33 m33 n33 1.11n
c33 n33 0 0.5981f
r34 n32 m34 19.7
l34 m34 n34 0.2037n
c34 n34 0 9.568f
r35 n33 m35 44.61
l35 m35 n35 0.3032n
c35 n35 0 1.481f
r36 n35 m36 27.71
l36 m36 n36 1.523n
c36 n36 0 3.965f
r37 n35 m37 124.3
l37 m37 n37 0.8192n
c37 n37 0 1.067f
r38 n37 m38 18.22
l38 m38 n38 1.136n
c38 n38 0 7.36f
r39 n38 m39 3.043
l39 m39 n39 0.1364n
c39 n39 0 4.054f
r40 n38 m40 22.14
l40 m40 n40 0.1108n
c40 n40 0 0.5122f
r41 n39 m41 78.05
l41 m41 n41 0.4645n
c41 n41 0 1.012f
r42 n40 m42 47.77
l42 m42 n42 0.1362n
c42 n42 0 0.915f
r43 n42 m43 43.11
l43 m43 n43 1.347n
c43 n43 0 1.948f
r44 n43 m44 30.07
l44 m44 n44 1.697n
c44 n44 0 8.684f
r45 n43 m45 5.303
l45 m45 n45 1.462n
c45 n45 0 6.025f
r46 n45 m46 66.57
l46 m46 n46 0.12n
c46 n46 0 0.7484f
r47 n45 m47 2.996
l47 m47 n47 0.1105n
c47 n47 0 1.074f
r48 n47 m48 12.89
l48 m48 n48 0.4023n
c48 n48 0 6.151f
r49 n47 m49 92.32
l49 m49 n49 0.448n
c49 n49 0 11.83f
r50 n49 m50 6.682
l50 m50 n50 1.968n
c50 n50 0 5.186f
r51 n49 m51 7.584
l51 m51 n51 0.1097n
c51 n51 0 1.815f
r52 n51 m52 17.42
l52 m52 n52 0.127n
c52 n52 0 11.82f
r53 n52 m53 25.45
l53 m53 n53 0.3551n
c53 n53 0 3.055f
r54 n52 m54 19.72
l54 m54 n54 0.7357n
c54 n54 0 2.709f
r55 n53 m55 7.533
l55 m55 n55 0.1411n
c55 n55 0 3.056f
r56 n54 m56 89.45
l56 m56 n56 1.755n
c56 n56 0 0.5337f
r57 n55 m57 6.931
l57 m57 n57 1.041n
c57 n57 0 2.317f
r58 n56 m58 18.72
l58 m58 n58 0.1457n
c58 n58 0 0.6374f
r59 n58 m59 60
l59 m59 n59 0.2785n
c59 n59 0 1.099f
r60 n59 m60 8.465
l60 m60 n60 0.2399n
c60 n60 0 5.754f
r61 n60 m61 17.71
l61 m61 n61 1.901n
c61 n61 0 0.7984f
r62 n61 m62 44.53
l62 m62 n62 0.3339n
c62 n62 0 0.6347f
r63 n61 m63 93.54
l63 m63 n63 0.1593n
c63 n63 0 2.14f
r64 n63 m64 102.8
l64 m64 n64 0.5017n
c64 n64 0 6.317f
r65 n63 m65 79.01
l65 m65 n65 0.2413n
c65 n65 0 13.97f
r66 n65 m66 25.31
l66 m66 n66 0.2592n
c66 n66 0 3.296f
r67 n65 m67 35.65
l67 m67 n67 0.9546n
c67 n67 0 6.295f
r68 n66 m68 2.149
l68 m68 n68 0.3634n
c68 n68 0 1.165f
r69 n67 m69 110.4
l69 m69 n69 0.1044n
c69 n69 0 0.7434f
r70 n68 m70 3.766
l70 m70 n70 0.1877n
c70 n70 0 0.7377f
r71 n70 m71 123.9
l71 m71 n71 0.3426n
c71 n71 0 14.95f
r72 n70 m72 16
l72 m72 n72 0.1138n
c72 n72 0 8.101f
r73 n72 m73 128.3
l73 m73 n73 0.4312n
c73 n73 0 5.449f
r74 n72 m74 18.39
l74 m74 n74 1.724n
c74 n74 0 4.224f
r75 n74 m75 45.83
l75 m75 n75 0.9938n
c75 n75 0 14.64f
r76 n74 m76 5.474
l76 m76 n76 0.1521n
c76 n76 0 3.366f
r77 n76 m77 37.32
l77 m77 n77 0.1871n
c77 n77 0 4.341f
r78 n77 m78 83.88
l78 m78 n78 0.4901n
c78 n78 0 6.128f
r79 n77 m79 2.628
l79 m79 n79 0.5106n
c79 n79 0 18.44f
r80 n79 m80 16.7
l80 m80 n80 0.1665n
c80 n80 0 14.92f
r81 n80 m81 5.267
l81 m81 n81 0.654n
c81 n81 0 3.064f
r82 n81 m82 55.96
l82 m82 n82 0.5831n
c82 n82 0 5.235f
r83 n81 m83 6.828
l83 m83 n83 0.1369n
c83 n83 0 0.7986f
.end
