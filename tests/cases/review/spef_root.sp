5 mm met1 SPEF net driven at its pin, ideal source against a 2 kOhm driver

* met1 from sky130_fd_sc_hd__nom.tlef
.param rpersq=0.125 width=0.14 length=5000
.param cpersqdist=25.7784e-6 edgecap=40.567e-6
.param rwire={rpersq/width*length}
.param cwire={(cpersqdist*width+2*edgecap)*length*1e-12}
.param vdd=1.8 rd=2k

* resistor with its energy on node e in pJ
.subckt res a b e r=1
r1 a b {r}
b1 0 e i=1e12*(v(a)-v(b))*(v(a)-v(b))/{r}
.ends

* the SPEF net, pin node a keeps its C/10
.subckt net a b e1 ew
c0 a 0 {cwire/10}
x1 a n1 e1 res r={rwire/5}
c1 n1 0 {cwire/5}
x2 n1 n2 ew res r={rwire/5}
c2 n2 0 {cwire/5}
x3 n2 n3 ew res r={rwire/5}
c3 n3 0 {cwire/5}
x4 n3 n4 ew res r={rwire/5}
c4 n4 0 {cwire/5}
x5 n4 b ew res r={rwire/5}
c5 b 0 {cwire/10}
.ends

vstep src 0 pulse(0 {vdd} 1p 1f 1f 1 2)

* ideal source at the pin
xa src fara e1a ewa net

* driver resistor ahead of the pin
xdrv src pinb edb res r={rd}
xb pinb farb e1b ewb net

* energy integrators, 1 V per pJ
ci1 e1a 0 1
ci2 ewa 0 1
ci3 edb 0 1
ci4 e1b 0 1
ci5 ewb 0 1

.options reltol=1e-6
.control
tran 1p 60n uic
let half_cv2 = 0.5*1e12*@c.xa.c0[capacitance]*10*1.8*1.8
echo "half C V^2 (pJ) $&half_cv2"
echo "case driver_pj first_wire_pj wire_pj total_pj delay_ps"
meas tran e1 find v(e1a) at=60n
meas tran ew find v(ewa) at=60n
meas tran td trig v(src) val=0.9 rise=1 targ v(fara) val=0.9 rise=1
let wire = e1 + ew
let tdps = td*1e12
echo "ideal 0 $&e1 $&wire $&wire $&tdps"
meas tran ed find v(edb) at=60n
meas tran e1 find v(e1b) at=60n
meas tran ew find v(ewb) at=60n
meas tran td trig v(src) val=0.9 rise=1 targ v(farb) val=0.9 rise=1
let wire = e1 + ew
let total = ed + wire
let tdps = td*1e12
echo "rd2k $&ed $&e1 $&wire $&total $&tdps"
quit
.endc
.end
