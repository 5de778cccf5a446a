RLC tree rlc_03, 54 nodes, reach 54, written by tests/cases/trees/generate.py with seed 35: python3 tests/cases/trees/generate.py tests/cases/trees
vstep n0 0 1.8
rdriver n0 n1 1185
c1 n1 0 7.83f
r2 n1 m2 43.26
l2 m2 n2 0.6729n
c2 n2 0 3.855f
r3 n1 m3 21.11
l3 m3 n3 0.3014n
c3 n3 0 2.396f
r4 n2 m4 32.08
l4 m4 n4 0.4787n
c4 n4 0 2.354f
r5 n1 m5 2.511
l5 m5 n5 1.523n
c5 n5 0 4.433f
r6 n2 m6 17.8
l6 m6 n6 1.179n
c6 n6 0 1.006f
r7 n3 m7 2.331
l7 m7 n7 1.575n
c7 n7 0 0.6254f
r8 n3 m8 89.03
l8 m8 n8 0.1291n
c8 n8 0 0.5411f
r9 n3 m9 63.67
l9 m9 n9 0.1743n
c9 n9 0 5.667f
r10 n4 m10 91.24
l10 m10 n10 0.608n
c10 n10 0 6.133f
r11 n9 m11 6.027
l11 m11 n11 0.1226n
c11 n11 0 7.52f
r12 n8 m12 120
l12 m12 n12 0.1723n
c12 n12 0 13.42f
r13 n12 m13 8.35
l13 m13 n13 1.442n
c13 n13 0 17.24f
r14 n10 m14 19.57
l14 m14 n14 0.7833n
c14 n14 0 0.8893f
r15 n9 m15 6.148
l15 m15 n15 1.591n
c15 n15 0 14.2f
r16 n5 m16 60.81
l16 m16 n16 0.2358n
c16 n16 0 2.677f
r17 n14 m17 12.52
l17 m17 n17 1.009n
c17 n17 0 5.898f
r18 n14 m18 49.09
l18 m18 n18 1.566n
c18 n18 0 6.948f
r19 n9 m19 5.263
l19 m19 n19 1.131n
c19 n19 0 2.711f
r20 n9 m20 5.349
l20 m20 n20 0.2753n
c20 n20 0 4.084f
r21 n17 m21 2.18
l21 m21 n21 0.2255n
c21 n21 0 0.8336f
r22 n16 m22 141.7
l22 m22 n22 0.46n
c22 n22 0 4.349f
r23 n18 m23 107.1
l23 m23 n23 0.4531n
c23 n23 0 1.021f
r24 n9 m24 10.41
l24 m24 n24 1.676n
c24 n24 0 3.58f
r25 n13 m25 8.563
l25 m25 n25 1.7n
c25 n25 0 14.69f
r26 n13 m26 9.105
l26 m26 n26 0.195n
c26 n26 0 12.31f
r27 n13 m27 34.12
l27 m27 n27 1.573n
c27 n27 0 0.7387f
r28 n12 m28 2.575
l28 m28 n28 1.538n
c28 n28 0 4.443f
r29 n24 m29 11.78
l29 m29 n29 0.1894n
c29 n29 0 1.883f
r30 n17 m30 4.616
l30 m30 n30 1.452n
c30 n30 0 14.78f
r31 n16 m31 133.2
l31 m31 n31 0.5174n
c31 n31 0 2.428f
r32 n15 m32 18.25
l32 m32 n32 0.5448n
c32 n32 0 0.5464f
r33 n30 m33 33.28
l33 m33 n33 0.4908n
c33 n33 0 10.48f
r34 n12 m34 51.29
l34 m34 n34 1.053n
c34 n34 0 1.169f
r35 n2 m35 134.8
l35 m35 n35 0.1666n
c35 n35 0 15.52f
r36 n1 m36 30.83
l36 m36 n36 0.1166n
c36 n36 0 11.68f
r37 n20 m37 5.977
l37 m37 n37 0.1107n
c37 n37 0 1.254f
r38 n7 m38 79.45
l38 m38 n38 0.153n
c38 n38 0 5.14f
r39 n7 m39 16.71
l39 m39 n39 1.081n
c39 n39 0 0.5184f
r40 n21 m40 4.344
l40 m40 n40 1.235n
c40 n40 0 0.5085f
r41 n19 m41 2.261
l41 m41 n41 0.3257n
c41 n41 0 9.452f
r42 n12 m42 8.126
l42 m42 n42 0.8277n
c42 n42 0 0.7987f
r43 n40 m43 43.85
l43 m43 n43 1.442n
c43 n43 0 1.689f
r44 n1 m44 2.332
l44 m44 n44 1.204n
c44 n44 0 0.6376f
r45 n29 m45 80.87
l45 m45 n45 1.338n
c45 n45 0 8.881f
r46 n35 m46 94.36
l46 m46 n46 0.4576n
c46 n46 0 7.909f
r47 n13 m47 3.443
l47 m47 n47 1.409n
c47 n47 0 3.306f
r48 n32 m48 148.8
l48 m48 n48 1.234n
c48 n48 0 1.283f
r49 n32 m49 60.91
l49 m49 n49 0.2888n
c49 n49 0 3.091f
r50 n20 m50 79.04
l50 m50 n50 0.305n
c50 n50 0 1.789f
r51 n1 m51 9.616
l51 m51 n51 0.2963n
c51 n51 0 3.162f
r52 n7 m52 50.27
l52 m52 n52 0.1742n
c52 n52 0 1.021f
r53 n26 m53 34.63
l53 m53 n53 1.085n
c53 n53 0 11.64f
r54 n8 m54 114.5
l54 m54 n54 1.327n
c54 n54 0 3.226f
.end
