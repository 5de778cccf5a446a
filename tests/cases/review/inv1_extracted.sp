sky130_fd_sc_hd__inv_1 delay, kit netlist against Magic extraction at tt 1.6 V 85 C

* tt section of sky130.lib.spice
.param mc_mm_switch=0
.param mc_pr_switch=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice

.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* body as written by ext2spice cthresh 0 from the kit's mag view, wrapped in a subcircuit here
.subckt inv1_magic A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
C0 Y VPB 0.01774f
C1 VPWR VPB 0.06649f
C2 A VPB 0.04506f
C3 VGND VPB 0.01319f
C4 Y VPWR 0.12759f
C5 Y A 0.0476f
C6 VGND Y 0.09986f
C7 VPWR A 0.04571f
C8 VGND VPWR 0.03401f
C9 VGND A 0.04768f
C10 VGND VNB 0.24421f
C11 Y VNB 0.0961f
C12 VPWR VNB 0.20582f
C13 A VNB 0.13301f
C14 VPB VNB 0.33898f
.ends

* extracted devices without the wiring capacitors
.subckt inv1_junction A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
.ends

.temp 85
.param vdd=1.6 t2080=10p cload=0.5f
.param ramp={t2080/0.6}

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vin a 0 pulse(0 {vdd} 100p {ramp} {ramp} 3n 8n)

xplain a vgnd vgnd vpwr vpwr yplain sky130_fd_sc_hd__inv_1
cplain yplain 0 {cload}
xmagic a vgnd vgnd vpwr vpwr ymagic inv1_magic
cmagic ymagic 0 {cload}
xjunction a vgnd vgnd vpwr vpwr yjunction inv1_junction
cjunction yjunction 0 {cload}

.options reltol=1e-5
.control
echo "t2080_ps load_ff plain_rise_ps magic_rise_ps junction_rise_ps rise_diff_pct plain_fall_ps magic_fall_ps junction_fall_ps fall_diff_pct"
foreach slew 10p 100p
  foreach load 0.5f 5f 50f
    alterparam t2080 = $slew
    alterparam cload = $load
    reset
    tran 0.1p 7n 0 1p
    meas tran pf trig v(a) val=0.8 rise=1 targ v(yplain) val=0.8 fall=1
    meas tran mf trig v(a) val=0.8 rise=1 targ v(ymagic) val=0.8 fall=1
    meas tran pr trig v(a) val=0.8 fall=1 targ v(yplain) val=0.8 rise=1
    meas tran mr trig v(a) val=0.8 fall=1 targ v(ymagic) val=0.8 rise=1
    meas tran jf trig v(a) val=0.8 rise=1 targ v(yjunction) val=0.8 fall=1
    meas tran jr trig v(a) val=0.8 fall=1 targ v(yjunction) val=0.8 rise=1
    let prps = pr*1e12
    let mrps = mr*1e12
    let jrps = jr*1e12
    let rd = 100*(mr-pr)/pr
    let pfps = pf*1e12
    let mfps = mf*1e12
    let jfps = jf*1e12
    let fd = 100*(mf-pf)/pf
    echo "$slew $load $&prps $&mrps $&jrps $&rd $&pfps $&mfps $&jfps $&fd"
  end
end
quit
.endc
.end
