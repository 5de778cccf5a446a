RC tree rc_13, 23 nodes, reach 10, written by tests/cases/trees/generate.py with seed 35: python3 tests/cases/trees/generate.py tests/cases/trees
vstep n0 0 1.8
rdriver n0 n1 36.68
c1 n1 0 12.61f
r2 n1 n2 335.3
c2 n2 0 15.88f
r3 n2 n3 7.834
c3 n3 0 12.86f
r4 n3 n4 95.28
c4 n4 0 0.6451f
r5 n2 n5 34.19
c5 n5 0 0.7503f
r6 n2 n6 276.5
c6 n6 0 8.062f
r7 n3 n7 11.95
c7 n7 0 2.047f
r8 n1 n8 41.07
c8 n8 0 18.73f
r9 n2 n9 105.8
c9 n9 0 15.49f
r10 n4 n10 10.3
c10 n10 0 7.771f
r11 n6 n11 66.68
c11 n11 0 2.501f
r12 n9 n12 167
c12 n12 0 1.298f
r13 n12 n13 46.64
c13 n13 0 2.658f
r14 n9 n14 167
c14 n14 0 6.877f
r15 n11 n15 14.21
c15 n15 0 7.736f
r16 n15 n16 23.52
c16 n16 0 15.36f
r17 n15 n17 7.713
c17 n17 0 3.898f
r18 n10 n18 31.58
c18 n18 0 9.672f
r19 n12 n19 22.06
c19 n19 0 13.83f
r20 n18 n20 148.4
c20 n20 0 0.8151f
r21 n19 n21 23.1
c21 n21 0 9.919f
r22 n15 n22 106.4
c22 n22 0 1.499f
r23 n16 n23 209.9
c23 n23 0 4.396f
.end
