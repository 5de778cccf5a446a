RLC tree rlc_02, 104 nodes, reach 5, written by tests/cases/trees/generate.py with seed 35: python3 tests/cases/trees/generate.py tests/cases/trees
vstep n0 0 1.8
rdriver n0 n1 103.6
c1 n1 0 11.14f
r2 n1 m2 45.53
l2 m2 n2 1.589n
c2 n2 0 2.607f
r3 n1 m3 41.13
l3 m3 n3 1.951n
c3 n3 0 0.7659f
r4 n1 m4 120
l4 m4 n4 1.889n
c4 n4 0 0.7202f
r5 n3 m5 12.7
l5 m5 n5 0.3998n
c5 n5 0 0.5233f
r6 n3 m6 18.81
l6 m6 n6 0.2987n
c6 n6 0 7.281f
r7 n6 m7 8.441
l7 m7 n7 0.5946n
c7 n7 0 12.47f
r8 n6 m8 54.69
l8 m8 n8 0.3075n
c8 n8 0 0.8016f
r9 n5 m9 7.041
l9 m9 n9 1.104n
c9 n9 0 1.408f
r10 n7 m10 7.196
l10 m10 n10 0.9004n
c10 n10 0 1.268f
r11 n9 m11 135
l11 m11 n11 0.5922n
c11 n11 0 3.352f
r12 n7 m12 22.16
l12 m12 n12 1.938n
c12 n12 0 2.883f
r13 n8 m13 5.023
l13 m13 n13 1.316n
c13 n13 0 1.203f
r14 n12 m14 46.12
l14 m14 n14 0.9639n
c14 n14 0 0.8783f
r15 n12 m15 11.87
l15 m15 n15 0.4455n
c15 n15 0 0.7671f
r16 n15 m16 67.07
l16 m16 n16 0.3883n
c16 n16 0 2.052f
r17 n14 m17 72.48
l17 m17 n17 0.3569n
c17 n17 0 3.157f
r18 n16 m18 11.3
l18 m18 n18 0.8901n
c18 n18 0 11.88f
r19 n18 m19 2.044
l19 m19 n19 0.5019n
c19 n19 0 8.182f
r20 n15 m20 86.17
l20 m20 n20 0.1539n
c20 n20 0 1.962f
r21 n17 m21 15.57
l21 m21 n21 0.1041n
c21 n21 0 4.871f
r22 n21 m22 6.223
l22 m22 n22 0.5376n
c22 n22 0 2.481f
r23 n18 m23 3.557
l23 m23 n23 1.56n
c23 n23 0 15.95f
r24 n20 m24 14.04
l24 m24 n24 1.596n
c24 n24 0 1.523f
r25 n24 m25 28.55
l25 m25 n25 0.2698n
c25 n25 0 0.6342f
r26 n24 m26 3.834
l26 m26 n26 0.3656n
c26 n26 0 5.807f
r27 n24 m27 26.38
l27 m27 n27 1.168n
c27 n27 0 2.327f
r28 n26 m28 76.29
l28 m28 n28 0.8808n
c28 n28 0 9.647f
r29 n28 m29 2.375
l29 m29 n29 1.222n
c29 n29 0 7.872f
r30 n28 m30 10
l30 m30 n30 0.3754n
c30 n30 0 4.696f
r31 n30 m31 16.19
l31 m31 n31 0.6333n
c31 n31 0 5.333f
r32 n27 m32 57.93
l32 m32 n32 0.5248n
c32 n32 0 3.946f
r33 n30 m33 20.47
l33 m33 n33 1.095n
c33 n33 0 1.539f
r34 n32 m34 42.77
l34 m34 n34 0.7139n
c34 n34 0 8.707f
r35 n34 m35 2.274
l35 m35 n35 0.7766n
c35 n35 0 4.425f
r36 n35 m36 2.324
l36 m36 n36 0.5435n
c36 n36 0 1.01f
r37 n35 m37 126.2
l37 m37 n37 0.8929n
c37 n37 0 17.2f
r38 n33 m38 14.75
l38 m38 n38 0.8156n
c38 n38 0 1.045f
r39 n35 m39 21.73
l39 m39 n39 0.6928n
c39 n39 0 1.29f
r40 n35 m40 33.44
l40 m40 n40 0.3228n
c40 n40 0 7.44f
r41 n38 m41 23.62
l41 m41 n41 1.718n
c41 n41 0 0.6805f
r42 n40 m42 14.34
l42 m42 n42 0.1733n
c42 n42 0 8.146f
r43 n42 m43 2.342
l43 m43 n43 0.2031n
c43 n43 0 0.873f
r44 n39 m44 24.68
l44 m44 n44 1.959n
c44 n44 0 4.13f
r45 n44 m45 7.597
l45 m45 n45 0.3644n
c45 n45 0 1.575f
r46 n41 m46 13.71
l46 m46 n46 1.693n
c46 n46 0 11.38f
r47 n45 m47 11.13
l47 m47 n47 0.3283n
c47 n47 0 7.934f
r48 n45 m48 3.301
l48 m48 n48 1.996n
c48 n48 0 6.813f
r49 n47 m49 19.13
l49 m49 n49 0.6638n
c49 n49 0 1.596f
r50 n47 m50 9.468
l50 m50 n50 1.801n
c50 n50 0 3.441f
r51 n48 m51 8.816
l51 m51 n51 1.069n
c51 n51 0 0.8772f
r52 n48 m52 4.521
l52 m52 n52 0.2154n
c52 n52 0 4.445f
r53 n50 m53 2.799
l53 m53 n53 0.7029n
c53 n53 0 3.137f
r54 n53 m54 30.43
l54 m54 n54 0.1657n
c54 n54 0 12.37f
r55 n54 m55 93.64
l55 m55 n55 0.7339n
c55 n55 0 1.621f
r56 n51 m56 69.47
l56 m56 n56 0.2481n
c56 n56 0 15.58f
r57 n52 m57 32.38
l57 m57 n57 0.538n
c57 n57 0 12.51f
r58 n54 m58 65.86
l58 m58 n58 1.444n
c58 n58 0 13.17f
r59 n55 m59 15.02
l59 m59 n59 0.4945n
c59 n59 0 12.26f
r60 n55 m60 7.592
l60 m60 n60 1.093n
c60 n60 0 0.6201f
r61 n56 m61 101.9
l61 m61 n61 0.6762n
c61 n61 0 0.9718f
r62 n60 m62 17.99
l62 m62 n62 0.5482n
c62 n62 0 14.43f
r63 n60 m63 33.99
l63 m63 n63 0.284n
c63 n63 0 8.579f
r64 n62 m64 4.328
l64 m64 n64 0.2824n
c64 n64 0 13.05f
r65 n61 m65 10.2
l65 m65 n65 0.3437n
c65 n65 0 1.305f
r66 n62 m66 22.99
l66 m66 n66 0.2347n
c66 n66 0 8.528f
r67 n66 m67 3.128
l67 m67 n67 0.9579n
c67 n67 0 7.374f
r68 n63 m68 3.186
l68 m68 n68 1.611n
c68 n68 0 8.925f
r69 n66 m69 24.68
l69 m69 n69 0.6426n
c69 n69 0 0.5046f
r70 n67 m70 6.208
l70 m70 n70 1.4n
c70 n70 0 5.976f
r71 n68 m71 31.69
l71 m71 n71 1.219n
c71 n71 0 2.913f
r72 n69 m72 21.42
l72 m72 n72 0.2814n
c72 n72 0 13.97f
r73 n68 m73 24.42
l73 m73 n73 0.2452n
c73 n73 0 6.107f
r74 n72 m74 2.09
l74 m74 n74 1.61n
c74 n74 0 11.77f
r75 n71 m75 32.42
l75 m75 n75 0.6589n
c75 n75 0 15.52f
r76 n73 m76 2.563
l76 m76 n76 1.4n
c76 n76 0 1.201f
r77 n75 m77 4.283
l77 m77 n77 0.1082n
c77 n77 0 1.16f
r78 n73 m78 24.24
l78 m78 n78 0.325n
c78 n78 0 7.988f
r79 n74 m79 110.4
l79 m79 n79 0.2794n
c79 n79 0 1.967f
r80 n79 m80 57.5
l80 m80 n80 0.3688n
c80 n80 0 2.993f
r81 n79 m81 67.9
l81 m81 n81 0.2777n
c81 n81 0 1.115f
r82 n81 m82 7.625
l82 m82 n82 0.1146n
c82 n82 0 8.619f
r83 n80 m83 41.31
l83 m83 n83 0.1311n
c83 n83 0 16.53f
r84 n79 m84 19.82
l84 m84 n84 0.2006n
c84 n84 0 3.821f
r85 n80 m85 25.77
l85 m85 n85 0.3274n
c85 n85 0 10.97f
r86 n83 m86 33.16
l86 m86 n86 0.7438n
c86 n86 0 0.8505f
r87 n82 m87 28.03
l87 m87 n87 0.9675n
c87 n87 0 0.5137f
r88 n83 m88 2.798
l88 m88 n88 0.1769n
c88 n88 0 17.57f
r89 n86 m89 33.95
l89 m89 n89 0.1156n
c89 n89 0 12.99f
r90 n88 m90 39.9
l90 m90 n90 1.976n
c90 n90 0 19.1f
r91 n90 m91 78.16
l91 m91 n91 1.668n
c91 n91 0 1.571f
r92 n90 m92 11.94
l92 m92 n92 0.9573n
c92 n92 0 0.9008f
r93 n91 m93 26.46
l93 m93 n93 0.6402n
c93 n93 0 9.392f
r94 n89 m94 25.53
l94 m94 n94 0.1847n
c94 n94 0 0.7477f
r95 n93 m95 117.6
l95 m95 n95 1.757n
c95 n95 0 12.52f
r96 n92 m96 17.07
l96 m96 n96 0.4395n
c96 n96 0 2.935f
r97 n95 m97 24.98
l97 m97 n97 0.5833n
c97 n97 0 0.7023f
r98 n93 m98 84.27
l98 m98 n98 0.423n
c98 n98 0 8.353f
r99 n98 m99 10.73
l99 m99 n99 0.1576n
c99 n99 0 0.7148f
r100 n96 m100 100.6
l100 m100 n100 1.769n
c100 n100 0 10.75f
r101 n100 m101 7.176
l101 m101 n101 0.3405n
c101 n101 0 10.19f
r102 n97 m102 7.509
l102 m102 n102 0.5771n
c102 n102 0 2.08f
r103 n100 m103 139.8
l103 m103 n103 0.2852n
c103 n103 0 3.25f
r104 n103 m104 16.88
l104 m104 n104 0.1133n
c104 n104 0 3.587f
.end
