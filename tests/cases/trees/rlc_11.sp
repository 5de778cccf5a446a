RLC tree rlc_11, 31 nodes, reach 5, written by tests/cases/trees/generate.py with seed 35: python3 tests/cases/trees/generate.py tests/cases/trees
vstep n0 0 1.8
rdriver n0 n1 225.8
c1 n1 0 3.275f
r2 n1 m2 8.017
l2 m2 n2 0.2232n
c2 n2 0 2.916f
r3 n1 m3 12.48
l3 m3 n3 0.4946n
c3 n3 0 3.835f
r4 n3 m4 22.7
l4 m4 n4 0.4112n
c4 n4 0 1.225f
r5 n1 m5 53.62
l5 m5 n5 0.3721n
c5 n5 0 2.046f
r6 n3 m6 6.269
l6 m6 n6 1.697n
c6 n6 0 1.773f
r7 n2 m7 81.94
l7 m7 n7 0.745n
c7 n7 0 0.5833f
r8 n4 m8 2.179
l8 m8 n8 0.9565n
c8 n8 0 14.29f
r9 n8 m9 9.855
l9 m9 n9 0.179n
c9 n9 0 2.194f
r10 n8 m10 3.943
l10 m10 n10 0.1897n
c10 n10 0 0.7061f
r11 n10 m11 77.39
l11 m11 n11 1.634n
c11 n11 0 1.915f
r12 n7 m12 19.48
l12 m12 n12 0.6852n
c12 n12 0 0.9877f
r13 n11 m13 32.27
l13 m13 n13 0.3223n
c13 n13 0 0.7622f
r14 n9 m14 29.46
l14 m14 n14 0.2698n
c14 n14 0 2.561f
r15 n14 m15 4.8
l15 m15 n15 0.1142n
c15 n15 0 7.524f
r16 n11 m16 113
l16 m16 n16 1.382n
c16 n16 0 1.305f
r17 n15 m17 10.93
l17 m17 n17 0.6117n
c17 n17 0 1.11f
r18 n17 m18 48.75
l18 m18 n18 0.6582n
c18 n18 0 0.9807f
r19 n15 m19 12.12
l19 m19 n19 1.441n
c19 n19 0 2.192f
r20 n18 m20 3.017
l20 m20 n20 0.3065n
c20 n20 0 4.586f
r21 n19 m21 64.72
l21 m21 n21 0.3767n
c21 n21 0 3.835f
r22 n20 m22 28.96
l22 m22 n22 0.1989n
c22 n22 0 8.555f
r23 n21 m23 2.471
l23 m23 n23 0.2039n
c23 n23 0 15.14f
r24 n21 m24 55.76
l24 m24 n24 0.8159n
c24 n24 0 1.263f
r25 n20 m25 11.63
l25 m25 n25 1.072n
c25 n25 0 4.284f
r26 n21 m26 2.977
l26 m26 n26 0.3717n
c26 n26 0 6.806f
r27 n22 m27 5.882
l27 m27 n27 1.594n
c27 n27 0 0.5713f
r28 n27 m28 5.1
l28 m28 n28 0.345n
c28 n28 0 0.8749f
r29 n24 m29 3.74
l29 m29 n29 1.894n
c29 n29 0 8.684f
r30 n29 m30 36.92
l30 m30 n30 0.728n
c30 n30 0 4.35f
r31 n27 m31 29.68
l31 m31 n31 0.4753n
c31 n31 0 18.04f
.end
