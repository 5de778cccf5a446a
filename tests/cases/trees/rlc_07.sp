RLC tree rlc_07, 74 nodes, reach 40, written by tests/cases/trees/generate.py with seed 35: python3 tests/cases/trees/generate.py tests/cases/trees
vstep n0 0 1.8
rdriver n0 n1 365.5
c1 n1 0 1.265f
r2 n1 m2 7.241
l2 m2 n2 0.1093n
c2 n2 0 6.518f
r3 n1 m3 72.43
l3 m3 n3 0.2123n
c3 n3 0 3.054f
r4 n1 m4 2.44
l4 m4 n4 0.9863n
c4 n4 0 1.822f
r5 n3 m5 3.631
l5 m5 n5 0.6579n
c5 n5 0 0.8384f
r6 n5 m6 14.85
l6 m6 n6 0.1268n
c6 n6 0 15.85f
r7 n5 m7 5.433
l7 m7 n7 0.1347n
c7 n7 0 2.437f
r8 n7 m8 31.54
l8 m8 n8 0.1882n
c8 n8 0 2.386f
r9 n8 m9 3.162
l9 m9 n9 0.5135n
c9 n9 0 1.125f
r10 n1 m10 88.94
l10 m10 n10 0.2054n
c10 n10 0 2.065f
r11 n10 m11 125.6
l11 m11 n11 0.5743n
c11 n11 0 7.542f
r12 n7 m12 145
l12 m12 n12 1.368n
c12 n12 0 10.5f
r13 n7 m13 21.31
l13 m13 n13 0.8873n
c13 n13 0 6.898f
r14 n4 m14 2.405
l14 m14 n14 0.2559n
c14 n14 0 6.186f
r15 n4 m15 3.457
l15 m15 n15 0.4182n
c15 n15 0 2.377f
r16 n3 m16 86.61
l16 m16 n16 0.292n
c16 n16 0 6.268f
r17 n12 m17 9.956
l17 m17 n17 0.1836n
c17 n17 0 0.6123f
r18 n15 m18 17.8
l18 m18 n18 0.1745n
c18 n18 0 7.928f
r19 n18 m19 20.14
l19 m19 n19 1.355n
c19 n19 0 0.8308f
r20 n12 m20 12.38
l20 m20 n20 0.2361n
c20 n20 0 4.75f
r21 n11 m21 6.909
l21 m21 n21 0.1469n
c21 n21 0 4.935f
r22 n15 m22 10.08
l22 m22 n22 0.8203n
c22 n22 0 3.215f
r23 n16 m23 8.477
l23 m23 n23 1.099n
c23 n23 0 8.847f
r24 n1 m24 144.4
l24 m24 n24 0.5448n
c24 n24 0 2.134f
r25 n7 m25 2.393
l25 m25 n25 0.1192n
c25 n25 0 16.67f
r26 n9 m26 8.413
l26 m26 n26 0.52n
c26 n26 0 0.5168f
r27 n26 m27 46.47
l27 m27 n27 0.3565n
c27 n27 0 0.8154f
r28 n19 m28 7.583
l28 m28 n28 1.16n
c28 n28 0 2.983f
r29 n19 m29 5.767
l29 m29 n29 0.632n
c29 n29 0 1.974f
r30 n22 m30 2.059
l30 m30 n30 0.1376n
c30 n30 0 9.218f
r31 n1 m31 8.948
l31 m31 n31 0.2032n
c31 n31 0 0.7928f
r32 n30 m32 88.46
l32 m32 n32 0.1532n
c32 n32 0 9.227f
r33 n3 m33 13.6
l33 m33 n33 0.7329n
c33 n33 0 1.011f
r34 n29 m34 6.623
l34 m34 n34 1.087n
c34 n34 0 10.43f
r35 n18 m35 2.17
l35 m35 n35 0.4987n
c35 n35 0 2.772f
r36 n35 m36 29.07
l36 m36 n36 0.664n
c36 n36 0 2.577f
r37 n20 m37 4.618
l37 m37 n37 0.1758n
c37 n37 0 3.501f
r38 n30 m38 20.77
l38 m38 n38 0.4511n
c38 n38 0 0.6644f
r39 n37 m39 10.88
l39 m39 n39 0.212n
c39 n39 0 14.27f
r40 n11 m40 27.17
l40 m40 n40 0.8494n
c40 n40 0 1.676f
r41 n7 m41 144.9
l41 m41 n41 0.3892n
c41 n41 0 1.113f
r42 n18 m42 38.48
l42 m42 n42 0.5628n
c42 n42 0 1.011f
r43 n5 m43 6.046
l43 m43 n43 1.549n
c43 n43 0 17.3f
r44 n4 m44 25.99
l44 m44 n44 0.4076n
c44 n44 0 0.6399f
r45 n42 m45 5.395
l45 m45 n45 0.173n
c45 n45 0 1.181f
r46 n10 m46 9.814
l46 m46 n46 0.4667n
c46 n46 0 4.549f
r47 n17 m47 41.53
l47 m47 n47 0.979n
c47 n47 0 0.6762f
r48 n16 m48 78.36
l48 m48 n48 0.7254n
c48 n48 0 7.33f
r49 n42 m49 2.19
l49 m49 n49 0.1749n
c49 n49 0 3.687f
r50 n21 m50 14.56
l50 m50 n50 0.1692n
c50 n50 0 4.624f
r51 n33 m51 6.077
l51 m51 n51 0.3533n
c51 n51 0 0.9647f
r52 n33 m52 26.98
l52 m52 n52 1.259n
c52 n52 0 14.27f
r53 n32 m53 10.09
l53 m53 n53 1.869n
c53 n53 0 2.552f
r54 n35 m54 17.01
l54 m54 n54 0.211n
c54 n54 0 11.75f
r55 n33 m55 34.44
l55 m55 n55 1.273n
c55 n55 0 0.8262f
r56 n26 m56 34.33
l56 m56 n56 0.1141n
c56 n56 0 0.6831f
r57 n56 m57 53.09
l57 m57 n57 0.6337n
c57 n57 0 7.393f
r58 n46 m58 29.87
l58 m58 n58 1.437n
c58 n58 0 4.827f
r59 n46 m59 19.47
l59 m59 n59 0.6908n
c59 n59 0 0.6883f
r60 n48 m60 117.7
l60 m60 n60 1.81n
c60 n60 0 8.396f
r61 n60 m61 44.64
l61 m61 n61 0.103n
c61 n61 0 2.248f
r62 n52 m62 6.515
l62 m62 n62 0.2881n
c62 n62 0 0.9254f
r63 n45 m63 7.314
l63 m63 n63 0.3629n
c63 n63 0 1.302f
r64 n51 m64 18.44
l64 m64 n64 0.8435n
c64 n64 0 0.6826f
r65 n37 m65 7.916
l65 m65 n65 0.7614n
c65 n65 0 0.9642f
r66 n30 m66 18.74
l66 m66 n66 0.1665n
c66 n66 0 5.514f
r67 n38 m67 5.185
l67 m67 n67 0.5264n
c67 n67 0 4.467f
r68 n45 m68 4.512
l68 m68 n68 0.3726n
c68 n68 0 7.726f
r69 n66 m69 54.22
l69 m69 n69 0.8749n
c69 n69 0 0.9203f
r70 n62 m70 17.66
l70 m70 n70 0.2572n
c70 n70 0 3.154f
r71 n67 m71 7.702
l71 m71 n71 0.1594n
c71 n71 0 3.11f
r72 n49 m72 2.468
l72 m72 n72 1.443n
c72 n72 0 18.57f
r73 n48 m73 37.97
l73 m73 n73 1.821n
c73 n73 0 11.9f
r74 n35 m74 47.2
l74 m74 n74 0.2788n
c74 n74 0 1.495f
.end
