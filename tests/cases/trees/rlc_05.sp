RLC tree rlc_05, 100 nodes, reach 1, written by tests/cases/trees/generate.py with seed 35: python3 tests/cases/trees/generate.py tests/cases/trees
vstep n0 0 1.8
rdriver n0 n1 31.59
c1 n1 0 2.555f
r2 n1 m2 8.829
l2 m2 n2 0.4969n
c2 n2 0 11.62f
r3 n2 m3 55.73
l3 m3 n3 0.1376n
c3 n3 0 16.31f
r4 n3 m4 51.59
l4 m4 n4 0.1931n
c4 n4 0 2.748f
r5 n4 m5 17.87
l5 m5 n5 0.332n
c5 n5 0 3.496f
r6 n5 m6 2.009
l6 m6 n6 0.7345n
c6 n6 0 8.629f
r7 n6 m7 22.47
l7 m7 n7 0.1258n
c7 n7 0 14.48f
r8 n7 m8 113
l8 m8 n8 0.3702n
c8 n8 0 3.878f
r9 n8 m9 67.86
l9 m9 n9 0.1071n
c9 n9 0 0.5508f
r10 n9 m10 8.913
l10 m10 n10 0.1825n
c10 n10 0 0.5122f
r11 n10 m11 63.77
l11 m11 n11 0.1312n
c11 n11 0 1.415f
r12 n11 m12 31.66
l12 m12 n12 1.985n
c12 n12 0 4.455f
r13 n12 m13 72.76
l13 m13 n13 0.4568n
c13 n13 0 1.845f
r14 n13 m14 14.95
l14 m14 n14 0.9691n
c14 n14 0 5.616f
r15 n14 m15 5.266
l15 m15 n15 1.09n
c15 n15 0 4.899f
r16 n15 m16 44.97
l16 m16 n16 0.9642n
c16 n16 0 13.75f
r17 n16 m17 9.358
l17 m17 n17 1.609n
c17 n17 0 19.89f
r18 n17 m18 10.17
l18 m18 n18 0.2708n
c18 n18 0 1.058f
r19 n18 m19 2.692
l19 m19 n19 0.1919n
c19 n19 0 0.5158f
r20 n19 m20 110.1
l20 m20 n20 1.64n
c20 n20 0 3.005f
r21 n20 m21 3.67
l21 m21 n21 1.647n
c21 n21 0 0.5809f
r22 n21 m22 2.775
l22 m22 n22 0.8818n
c22 n22 0 11.45f
r23 n22 m23 3.421
l23 m23 n23 0.1206n
c23 n23 0 1.039f
r24 n23 m24 13.33
l24 m24 n24 1.333n
c24 n24 0 3.187f
r25 n24 m25 9.707
l25 m25 n25 0.1961n
c25 n25 0 6.064f
r26 n25 m26 15.35
l26 m26 n26 0.4898n
c26 n26 0 0.6794f
r27 n26 m27 2.448
l27 m27 n27 0.1807n
c27 n27 0 10.55f
r28 n27 m28 10.92
l28 m28 n28 0.4354n
c28 n28 0 0.8314f
r29 n28 m29 3.492
l29 m29 n29 0.1517n
c29 n29 0 0.8211f
r30 n29 m30 80.77
l30 m30 n30 0.1451n
c30 n30 0 3.427f
r31 n30 m31 7.135
l31 m31 n31 0.1062n
c31 n31 0 1.801f
r32 n31 m32 2.7
l32 m32 n32 0.577n
c32 n32 0 1.676f
r33 n32 m33 4.13
l33 m33 n33 0.4315n
c33 n33 0 1.286f
r34 n33 m34 8.225
l34 m34 n34 0.5171n
c34 n34 0 10.82f
r35 n34 m35 52.85
l35 m35 n35 0.6363n
c35 n35 0 1.223f
r36 n35 m36 116.6
l36 m36 n36 1.611n
c36 n36 0 18.58f
r37 n36 m37 15.26
l37 m37 n37 0.224n
c37 n37 0 2.367f
r38 n37 m38 22.93
l38 m38 n38 1.014n
c38 n38 0 0.5464f
r39 n38 m39 67.45
l39 m39 n39 0.4513n
c39 n39 0 10.84f
r40 n39 m40 31.1
l40 m40 n40 0.8253n
c40 n40 0 1.259f
r41 n40 m41 127.1
l41 m41 n41 0.4248n
c41 n41 0 6.529f
r42 n41 m42 6.369
l42 m42 n42 0.1268n
c42 n42 0 6.919f
r43 n42 m43 5.178
l43 m43 n43 0.3712n
c43 n43 0 0.5404f
r44 n43 m44 15.35
l44 m44 n44 1.099n
c44 n44 0 0.6331f
r45 n44 m45 3.948
l45 m45 n45 0.3705n
c45 n45 0 3.524f
r46 n45 m46 17.16
l46 m46 n46 0.1401n
c46 n46 0 0.7899f
r47 n46 m47 5.153
l47 m47 n47 1.263n
c47 n47 0 9.262f
r48 n47 m48 93.6
l48 m48 n48 1.398n
c48 n48 0 4.447f
r49 n48 m49 6.906
l49 m49 n49 0.1724n
c49 n49 0 2.699f
r50 n49 m50 2.577
l50 m50 n50 0.2217n
c50 n50 0 2.224f
r51 n50 m51 7.248
l51 m51 n51 1.051n
c51 n51 0 0.9182f
r52 n51 m52 4.768
l52 m52 n52 0.754n
c52 n52 0 1.081f
r53 n52 m53 3.039
l53 m53 n53 0.1934n
c53 n53 0 3.219f
r54 n53 m54 40.35
l54 m54 n54 0.3856n
c54 n54 0 3.122f
r55 n54 m55 28.2
l55 m55 n55 0.5837n
c55 n55 0 5.02f
r56 n55 m56 13.39
l56 m56 n56 0.8748n
c56 n56 0 3.079f
r57 n56 m57 5.513
l57 m57 n57 1.086n
c57 n57 0 1.213f
r58 n57 m58 9.33
l58 m58 n58 0.8887n
c58 n58 0 19.15f
r59 n58 m59 90.09
l59 m59 n59 0.6119n
c59 n59 0 3.326f
r60 n59 m60 93.95
l60 m60 n60 0.3145n
c60 n60 0 1.338f
r61 n60 m61 4.067
l61 m61 n61 0.3643n
c61 n61 0 7.892f
r62 n61 m62 70.13
l62 m62 n62 0.8025n
c62 n62 0 3.878f
r63 n62 m63 13.66
l63 m63 n63 0.2335n
c63 n63 0 17.45f
r64 n63 m64 7.969
l64 m64 n64 0.1284n
c64 n64 0 14.49f
r65 n64 m65 111.2
l65 m65 n65 0.689n
c65 n65 0 5.044f
r66 n65 m66 7.687
l66 m66 n66 0.1375n
c66 n66 0 0.622f
r67 n66 m67 24.48
l67 m67 n67 0.2789n
c67 n67 0 3.086f
r68 n67 m68 3.589
l68 m68 n68 1.645n
c68 n68 0 0.6928f
r69 n68 m69 52.97
l69 m69 n69 0.1066n
c69 n69 0 5.868f
r70 n69 m70 2.952
l70 m70 n70 0.1165n
c70 n70 0 10.67f
r71 n70 m71 42.73
l71 m71 n71 1.768n
c71 n71 0 1.074f
r72 n71 m72 40.61
l72 m72 n72 0.5205n
c72 n72 0 1.306f
r73 n72 m73 19.64
l73 m73 n73 1.728n
c73 n73 0 4.283f
r74 n73 m74 23.71
l74 m74 n74 0.4505n
c74 n74 0 0.5023f
r75 n74 m75 58.4
l75 m75 n75 1.563n
c75 n75 0 0.8311f
r76 n75 m76 81.43
l76 m76 n76 0.7962n
c76 n76 0 14.71f
r77 n76 m77 3.702
l77 m77 n77 0.342n
c77 n77 0 8.521f
r78 n77 m78 41.18
l78 m78 n78 0.8815n
c78 n78 0 9.165f
r79 n78 m79 2.243
l79 m79 n79 0.3258n
c79 n79 0 2.003f
r80 n79 m80 8.069
l80 m80 n80 1.809n
c80 n80 0 1.368f
r81 n80 m81 41.45
l81 m81 n81 0.6946n
c81 n81 0 11.31f
r82 n81 m82 57.21
l82 m82 n82 0.8856n
c82 n82 0 11.84f
r83 n82 m83 30.87
l83 m83 n83 0.1016n
c83 n83 0 4.471f
r84 n83 m84 4.883
l84 m84 n84 0.602n
c84 n84 0 15.18f
r85 n84 m85 118.7
l85 m85 n85 0.3117n
c85 n85 0 3.365f
r86 n85 m86 3.179
l86 m86 n86 0.3997n
c86 n86 0 2.144f
r87 n86 m87 16.15
l87 m87 n87 0.2598n
c87 n87 0 6.037f
r88 n87 m88 122.2
l88 m88 n88 0.405n
c88 n88 0 8.913f
r89 n88 m89 27.84
l89 m89 n89 0.1809n
c89 n89 0 2.914f
r90 n89 m90 4.979
l90 m90 n90 0.2526n
c90 n90 0 1.38f
r91 n90 m91 13.84
l91 m91 n91 0.3032n
c91 n91 0 11.08f
r92 n91 m92 37.4
l92 m92 n92 0.2964n
c92 n92 0 1.019f
r93 n92 m93 111.6
l93 m93 n93 0.3481n
c93 n93 0 1.933f
r94 n93 m94 84.86
l94 m94 n94 0.7653n
c94 n94 0 1.525f
r95 n94 m95 2.386
l95 m95 n95 0.5704n
c95 n95 0 1.802f
r96 n95 m96 94.28
l96 m96 n96 0.2509n
c96 n96 0 0.5769f
r97 n96 m97 109.9
l97 m97 n97 0.5164n
c97 n97 0 1.378f
r98 n97 m98 4.24
l98 m98 n98 0.1522n
c98 n98 0 9.3f
r99 n98 m99 18.71
l99 m99 n99 0.3569n
c99 n99 0 1.73f
r100 n99 m100 2.588
l100 m100 n100 0.6714n
c100 n100 0 3.398f
.end
