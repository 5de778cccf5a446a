5 mm met1 step response, driver and wire energy against the number of pi sections

* met1 from sky130_fd_sc_hd__nom.tlef
.param rpersq=0.125 width=0.14 length=5000
.param cpersqdist=25.7784e-6 edgecap=40.567e-6
.param rwire={rpersq/width*length}
.param cwire={(cpersqdist*width+2*edgecap)*length*1e-12}
.param vdd=1.8 rd=10

* one pi section, with its resistor energy summed on node e in pJ
.subckt pi a b e r=1 c=1
r1 a b {r}
c1 a 0 {c/2}
c2 b 0 {c/2}
b1 0 e i=1e12*(v(a)-v(b))*(v(a)-v(b))/{r}
.ends

.subckt lad10 a b e r=1 c=1
x1 a n1 e pi r={r/10} c={c/10}
x2 n1 n2 e pi r={r/10} c={c/10}
x3 n2 n3 e pi r={r/10} c={c/10}
x4 n3 n4 e pi r={r/10} c={c/10}
x5 n4 n5 e pi r={r/10} c={c/10}
x6 n5 n6 e pi r={r/10} c={c/10}
x7 n6 n7 e pi r={r/10} c={c/10}
x8 n7 n8 e pi r={r/10} c={c/10}
x9 n8 n9 e pi r={r/10} c={c/10}
x10 n9 b e pi r={r/10} c={c/10}
.ends

.subckt lad100 a b e r=1 c=1
x1 a n1 e lad10 r={r/10} c={c/10}
x2 n1 n2 e lad10 r={r/10} c={c/10}
x3 n2 n3 e lad10 r={r/10} c={c/10}
x4 n3 n4 e lad10 r={r/10} c={c/10}
x5 n4 n5 e lad10 r={r/10} c={c/10}
x6 n5 n6 e lad10 r={r/10} c={c/10}
x7 n6 n7 e lad10 r={r/10} c={c/10}
x8 n7 n8 e lad10 r={r/10} c={c/10}
x9 n8 n9 e lad10 r={r/10} c={c/10}
x10 n9 b e lad10 r={r/10} c={c/10}
.ends

* driver resistor, with its energy on node e in pJ
.subckt driver a b e
r1 a b {rd}
b1 0 e i=1e12*(v(a)-v(b))*(v(a)-v(b))/{rd}
.ends

vstep src 0 pulse(0 {vdd} 1p 1f 1f 1 2)

* 5 uniform sections
xd5 src in5 ed5 driver
xa5 in5 m51 ew5 pi r={rwire/5} c={cwire/5}
xb5 m51 m52 ew5 pi r={rwire/5} c={cwire/5}
xc5 m52 m53 ew5 pi r={rwire/5} c={cwire/5}
xe5 m53 m54 ew5 pi r={rwire/5} c={cwire/5}
xf5 m54 far5 ew5 pi r={rwire/5} c={cwire/5}

* 10 sections
xd10 src in10 ed10 driver
xw10 in10 far10 ew10 lad10 r={rwire} c={cwire}

* 20 sections
xd20 src in20 ed20 driver
xa20 in20 m20 ew20 lad10 r={rwire/2} c={cwire/2}
xb20 m20 far20 ew20 lad10 r={rwire/2} c={cwire/2}

* 50 sections
xd50 src in50 ed50 driver
xa50 in50 m501 ew50 lad10 r={rwire/5} c={cwire/5}
xb50 m501 m502 ew50 lad10 r={rwire/5} c={cwire/5}
xc50 m502 m503 ew50 lad10 r={rwire/5} c={cwire/5}
xe50 m503 m504 ew50 lad10 r={rwire/5} c={cwire/5}
xf50 m504 far50 ew50 lad10 r={rwire/5} c={cwire/5}

* 200 sections
xd200 src in200 ed200 driver
xa200 in200 m200 ew200 lad100 r={rwire/2} c={cwire/2}
xb200 m200 far200 ew200 lad100 r={rwire/2} c={cwire/2}

* 1000 sections
xd1000 src in1000 ed1000 driver
xa1000 in1000 m10001 ew1000 lad100 r={rwire/10} c={cwire/10}
xb1000 m10001 m10002 ew1000 lad100 r={rwire/10} c={cwire/10}
xc1000 m10002 m10003 ew1000 lad100 r={rwire/10} c={cwire/10}
xe1000 m10003 m10004 ew1000 lad100 r={rwire/10} c={cwire/10}
xf1000 m10004 m10005 ew1000 lad100 r={rwire/10} c={cwire/10}
xg1000 m10005 m10006 ew1000 lad100 r={rwire/10} c={cwire/10}
xh1000 m10006 m10007 ew1000 lad100 r={rwire/10} c={cwire/10}
xi1000 m10007 m10008 ew1000 lad100 r={rwire/10} c={cwire/10}
xj1000 m10008 m10009 ew1000 lad100 r={rwire/10} c={cwire/10}
xk1000 m10009 far1000 ew1000 lad100 r={rwire/10} c={cwire/10}

* 5 sections graded toward the driver, lengths 1:2:4:8:16
xdg src ing edg driver
xag ing mg1 ewg pi r={rwire*1/31} c={cwire*1/31}
xbg mg1 mg2 ewg pi r={rwire*2/31} c={cwire*2/31}
xcg mg2 mg3 ewg pi r={rwire*4/31} c={cwire*4/31}
xeg mg3 mg4 ewg pi r={rwire*8/31} c={cwire*8/31}
xfg mg4 farg ewg pi r={rwire*16/31} c={cwire*16/31}

* energy integrators, 1 V per pJ
ci5 ed5 0 1
ci6 ew5 0 1
ci7 ed10 0 1
ci8 ew10 0 1
ci9 ed20 0 1
ci10 ew20 0 1
ci11 ed50 0 1
ci12 ew50 0 1
ci13 ed200 0 1
ci14 ew200 0 1
ci15 ed1000 0 1
ci16 ew1000 0 1
ci17 edg 0 1
ci18 ewg 0 1

.options reltol=1e-6
.control
foreach rdrv 10 100 1000
  alterparam rd = $rdrv
  reset
  tran 1p 30n uic
  echo "rd $rdrv"
  echo "sections driver_pj wire_pj total_pj delay_ps"
  foreach lad 5 10 20 50 200 1000 g
    meas tran ed find v(ed{$lad}) at=30n
    meas tran ew find v(ew{$lad}) at=30n
    meas tran td trig v(src) val=0.9 rise=1 targ v(far{$lad}) val=0.9 rise=1
    let et = ed + ew
    let tdps = td*1e12
    echo "$lad $&ed $&ew $&et $&tdps"
  end
end
quit
.endc
.end
