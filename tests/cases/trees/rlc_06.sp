RLC tree rlc_06, 65 nodes, reach 2, written by tests/cases/trees/generate.py with seed 35: python3 tests/cases/trees/generate.py tests/cases/trees
vstep n0 0 1.8
rdriver n0 n1 25.41
c1 n1 0 1.116f
r2 n1 m2 9.584
l2 m2 n2 0.9493n
c2 n2 0 18.99f
r3 n2 m3 4.681
l3 m3 n3 0.8982n
c3 n3 0 15f
r4 n2 m4 2.743
l4 m4 n4 0.2157n
c4 n4 0 2.443f
r5 n4 m5 141.6
l5 m5 n5 1.74n
c5 n5 0 2.026f
r6 n5 m6 14.91
l6 m6 n6 0.3952n
c6 n6 0 3.324f
r7 n6 m7 3.621
l7 m7 n7 0.1044n
c7 n7 0 0.5196f
r8 n6 m8 87.67
l8 m8 n8 0.2487n
c8 n8 0 12.56f
r9 n8 m9 37.09
l9 m9 n9 0.4085n
c9 n9 0 0.6829f
r10 n8 m10 20.6
l10 m10 n10 1.274n
c10 n10 0 0.6103f
r11 n9 m11 47.76
l11 m11 n11 0.79n
c11 n11 0 2.193f
r12 n11 m12 109.4
l12 m12 n12 0.1978n
c12 n12 0 2.701f
r13 n11 m13 97.9
l13 m13 n13 0.5177n
c13 n13 0 1.296f
r14 n13 m14 13.96
l14 m14 n14 0.3212n
c14 n14 0 1.244f
r15 n14 m15 31.72
l15 m15 n15 0.6085n
c15 n15 0 2.365f
r16 n15 m16 30.22
l16 m16 n16 0.9014n
c16 n16 0 6.977f
r17 n16 m17 12.94
l17 m17 n17 0.1805n
c17 n17 0 3.321f
r18 n16 m18 3.249
l18 m18 n18 0.7975n
c18 n18 0 1.245f
r19 n17 m19 10.16
l19 m19 n19 0.3079n
c19 n19 0 1.208f
r20 n19 m20 13.35
l20 m20 n20 0.8592n
c20 n20 0 1.27f
r21 n19 m21 5.607
l21 m21 n21 0.4398n
c21 n21 0 1.095f
r22 n20 m22 15.56
l22 m22 n22 0.1859n
c22 n22 0 17.64f
r23 n21 m23 25.24
l23 m23 n23 1.566n
c23 n23 0 1.852f
r24 n22 m24 6.691
l24 m24 n24 0.2891n
c24 n24 0 6.133f
r25 n24 m25 9.35
l25 m25 n25 0.5467n
c25 n25 0 6.95f
r26 n25 m26 6.808
l26 m26 n26 0.1845n
c26 n26 0 8.17f
r27 n25 m27 9.708
l27 m27 n27 0.5081n
c27 n27 0 0.7041f
r28 n27 m28 4.124
l28 m28 n28 1.314n
c28 n28 0 0.5842f
r29 n28 m29 25.52
l29 m29 n29 0.6375n
c29 n29 0 0.5509f
r30 n28 m30 30.07
l30 m30 n30 0.4752n
c30 n30 0 10.85f
r31 n29 m31 16.54
l31 m31 n31 1.829n
c31 n31 0 1.153f
r32 n31 m32 19.02
l32 m32 n32 0.1646n
c32 n32 0 1.529f
r33 n32 m33 12.99
l33 m33 n33 0.4242n
c33 n33 0 2.015f
r34 n32 m34 6.787
l34 m34 n34 1.289n
c34 n34 0 15.28f
r35 n33 m35 7.231
l35 m35 n35 0.2551n
c35 n35 0 12.95f
r36 n34 m36 13.18
l36 m36 n36 0.2501n
c36 n36 0 0.5294f
r37 n35 m37 7.938
l37 m37 n37 0.2794n
c37 n37 0 7.712f
r38 n36 m38 37.07
l38 m38 n38 0.8098n
c38 n38 0 0.9301f
r39 n38 m39 122.8
l39 m39 n39 0.7537n
c39 n39 0 0.9058f
r40 n39 m40 4.729
l40 m40 n40 1.028n
c40 n40 0 11.19f
r41 n39 m41 7.129
l41 m41 n41 0.1102n
c41 n41 0 2.442f
r42 n41 m42 6.7
l42 m42 n42 0.5443n
c42 n42 0 14.11f
r43 n41 m43 3.068
l43 m43 n43 1.04n
c43 n43 0 2.321f
r44 n43 m44 7.587
l44 m44 n44 0.2753n
c44 n44 0 8.242f
r45 n43 m45 4.514
l45 m45 n45 1.21n
c45 n45 0 5.833f
r46 n44 m46 12.36
l46 m46 n46 0.1568n
c46 n46 0 4.412f
r47 n46 m47 57.95
l47 m47 n47 0.1377n
c47 n47 0 10.32f
r48 n46 m48 4.472
l48 m48 n48 0.1774n
c48 n48 0 2.062f
r49 n48 m49 148.6
l49 m49 n49 1.824n
c49 n49 0 18.69f
r50 n49 m50 3.976
l50 m50 n50 1.089n
c50 n50 0 16.63f
r51 n49 m51 101.1
l51 m51 n51 1.358n
c51 n51 0 16.95f
r52 n51 m52 39.14
l52 m52 n52 0.192n
c52 n52 0 18.33f
r53 n51 m53 28.91
l53 m53 n53 0.1747n
c53 n53 0 2.65f
r54 n52 m54 34.34
l54 m54 n54 0.1442n
c54 n54 0 7.536f
r55 n53 m55 10.03
l55 m55 n55 0.6401n
c55 n55 0 0.8794f
r56 n54 m56 26.74
l56 m56 n56 0.1748n
c56 n56 0 0.9562f
r57 n55 m57 25.63
l57 m57 n57 1.013n
c57 n57 0 3.251f
r58 n57 m58 94.14
l58 m58 n58 0.1372n
c58 n58 0 1.962f
r59 n57 m59 3.256
l59 m59 n59 0.1009n
c59 n59 0 6.575f
r60 n59 m60 3.753
l60 m60 n60 0.2105n
c60 n60 0 0.9558f
r61 n60 m61 37.27
l61 m61 n61 0.4285n
c61 n61 0 0.991f
r62 n61 m62 10.11
l62 m62 n62 0.1102n
c62 n62 0 0.8948f
r63 n61 m63 4.669
l63 m63 n63 0.1505n
c63 n63 0 5.526f
r64 n62 m64 3.832
l64 m64 n64 0.1653n
c64 n64 0 13.29f
r65 n63 m65 9.342
l65 m65 n65 1.162n
c65 n65 0 2.931f
.end
