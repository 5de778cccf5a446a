* nand2_1 with two nodes that differ only by a #
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 VGND B a_113_47# VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 a_113_47 A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
