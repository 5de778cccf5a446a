* nand2_1 with a capacitor value that does not parse and one that is negative
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
C0 Y A 0.1ff0
.ends
.subckt negative A B VGND VNB VPB VPWR Y
X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
C0 Y A -0.1f
.ends
.subckt foreign A B VGND VNB VPB VPWR Y
X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Q0 Y A VGND npn
.ends
