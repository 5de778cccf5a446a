RLC tree rlc_10, 75 nodes, reach 2, written by tests/cases/trees/generate.py with seed 35: python3 tests/cases/trees/generate.py tests/cases/trees
vstep n0 0 1.8
rdriver n0 n1 1199
c1 n1 0 1.372f
r2 n1 m2 23.81
l2 m2 n2 1.837n
c2 n2 0 1.202f
r3 n2 m3 5.188
l3 m3 n3 0.4423n
c3 n3 0 1.917f
r4 n3 m4 30.34
l4 m4 n4 1.672n
c4 n4 0 1.461f
r5 n3 m5 30.46
l5 m5 n5 0.7367n
c5 n5 0 11.38f
r6 n4 m6 64.05
l6 m6 n6 1.237n
c6 n6 0 3.953f
r7 n5 m7 3.067
l7 m7 n7 0.2004n
c7 n7 0 6.014f
r8 n6 m8 72.75
l8 m8 n8 0.5874n
c8 n8 0 4.907f
r9 n8 m9 77.79
l9 m9 n9 1.781n
c9 n9 0 1.814f
r10 n9 m10 31.57
l10 m10 n10 0.4509n
c10 n10 0 14.35f
r11 n10 m11 33.68
l11 m11 n11 0.1281n
c11 n11 0 1.675f
r12 n10 m12 3.255
l12 m12 n12 0.1463n
c12 n12 0 1.289f
r13 n11 m13 2.516
l13 m13 n13 0.5252n
c13 n13 0 1.99f
r14 n12 m14 68.66
l14 m14 n14 0.1579n
c14 n14 0 15.79f
r15 n14 m15 4.703
l15 m15 n15 0.1316n
c15 n15 0 2.901f
r16 n15 m16 30.88
l16 m16 n16 0.6615n
c16 n16 0 2.863f
r17 n16 m17 55.53
l17 m17 n17 0.3734n
c17 n17 0 1.843f
r18 n17 m18 61.41
l18 m18 n18 0.9804n
c18 n18 0 14.91f
r19 n17 m19 54.4
l19 m19 n19 0.5889n
c19 n19 0 0.5397f
r20 n19 m20 2.72
l20 m20 n20 0.81n
c20 n20 0 18.21f
r21 n19 m21 30.24
l21 m21 n21 0.7302n
c21 n21 0 18.88f
r22 n21 m22 112.1
l22 m22 n22 0.762n
c22 n22 0 0.8341f
r23 n22 m23 25.92
l23 m23 n23 0.3645n
c23 n23 0 0.6509f
r24 n22 m24 25.89
l24 m24 n24 0.3292n
c24 n24 0 3.048f
r25 n23 m25 2.324
l25 m25 n25 1.289n
c25 n25 0 4.842f
r26 n25 m26 32.29
l26 m26 n26 0.1769n
c26 n26 0 1.222f
r27 n26 m27 28.56
l27 m27 n27 1.304n
c27 n27 0 6.391f
r28 n27 m28 5.842
l28 m28 n28 0.1958n
c28 n28 0 1.795f
r29 n27 m29 4.013
l29 m29 n29 0.1928n
c29 n29 0 0.7569f
r30 n29 m30 3.927
l30 m30 n30 0.6962n
c30 n30 0 9.521f
r31 n29 m31 5.523
l31 m31 n31 0.2111n
c31 n31 0 1.674f
r32 n30 m32 35.07
l32 m32 n32 0.2919n
c32 n32 0 3.093f
r33 n31 m33 16.18
l33 m33 n33 0.7915n
c33 n33 0 7.165f
r34 n32 m34 8.395
l34 m34 n34 0.6629n
c34 n34 0 0.8356f
r35 n33 m35 67.7
l35 m35 n35 0.5465n
c35 n35 0 9.25f
r36 n34 m36 6.237
l36 m36 n36 0.2059n
c36 n36 0 18.45f
r37 n36 m37 7.108
l37 m37 n37 0.8165n
c37 n37 0 19.99f
r38 n36 m38 12.4
l38 m38 n38 0.6115n
c38 n38 0 0.8817f
r39 n37 m39 21.55
l39 m39 n39 0.3157n
c39 n39 0 12.46f
r40 n39 m40 68.88
l40 m40 n40 0.2594n
c40 n40 0 0.513f
r41 n40 m41 6.561
l41 m41 n41 0.3172n
c41 n41 0 0.9062f
r42 n41 m42 11.53
l42 m42 n42 0.4668n
c42 n42 0 3.907f
r43 n41 m43 4.366
l43 m43 n43 0.2908n
c43 n43 0 0.5564f
r44 n42 m44 107.9
l44 m44 n44 0.6044n
c44 n44 0 13.78f
r45 n44 m45 2.826
l45 m45 n45 0.8005n
c45 n45 0 5.99f
r46 n45 m46 66.21
l46 m46 n46 1.439n
c46 n46 0 5.343f
r47 n46 m47 69.4
l47 m47 n47 1.559n
c47 n47 0 9.461f
r48 n47 m48 14.34
l48 m48 n48 0.7981n
c48 n48 0 5.1f
r49 n47 m49 19.32
l49 m49 n49 0.3454n
c49 n49 0 10.85f
r50 n49 m50 136.3
l50 m50 n50 0.1183n
c50 n50 0 17.75f
r51 n50 m51 42.85
l51 m51 n51 1.65n
c51 n51 0 5.352f
r52 n50 m52 147.4
l52 m52 n52 0.2018n
c52 n52 0 1.559f
r53 n52 m53 47.98
l53 m53 n53 1.301n
c53 n53 0 17.17f
r54 n53 m54 20.47
l54 m54 n54 0.1802n
c54 n54 0 1.577f
r55 n53 m55 4.814
l55 m55 n55 1.299n
c55 n55 0 1.155f
r56 n55 m56 21.09
l56 m56 n56 0.1861n
c56 n56 0 2.889f
r57 n56 m57 16.05
l57 m57 n57 0.9012n
c57 n57 0 1.657f
r58 n56 m58 43.74
l58 m58 n58 0.4409n
c58 n58 0 1.904f
r59 n58 m59 10.02
l59 m59 n59 0.7249n
c59 n59 0 17.83f
r60 n58 m60 23.28
l60 m60 n60 0.3072n
c60 n60 0 12.77f
r61 n59 m61 23.42
l61 m61 n61 1.86n
c61 n61 0 2.534f
r62 n61 m62 2.406
l62 m62 n62 0.1654n
c62 n62 0 1.25f
r63 n62 m63 55.05
l63 m63 n63 1.49n
c63 n63 0 8.286f
r64 n63 m64 64.96
l64 m64 n64 0.3845n
c64 n64 0 1.563f
r65 n64 m65 72.02
l65 m65 n65 1.554n
c65 n65 0 6.541f
r66 n65 m66 3.918
l66 m66 n66 0.5218n
c66 n66 0 11.26f
r67 n66 m67 18.17
l67 m67 n67 0.8944n
c67 n67 0 1.778f
r68 n66 m68 77.49
l68 m68 n68 1.21n
c68 n68 0 15.37f
r69 n68 m69 16.15
l69 m69 n69 0.6027n
c69 n69 0 16.63f
r70 n69 m70 15.66
l70 m70 n70 0.3204n
c70 n70 0 13.14f
r71 n69 m71 29.43
l71 m71 n71 0.3456n
c71 n71 0 16.18f
r72 n71 m72 47.71
l72 m72 n72 1.043n
c72 n72 0 8.164f
r73 n72 m73 4.08
l73 m73 n73 1.926n
c73 n73 0 3.544f
r74 n73 m74 59.94
l74 m74 n74 0.151n
c74 n74 0 4.403f
r75 n73 m75 12.87
l75 m75 n75 0.2814n
c75 n75 0 3.527f
.end
