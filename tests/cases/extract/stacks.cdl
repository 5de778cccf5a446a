* a21oi_2's pull-down as the CDL writes it, and stacks that must stay whole
.SUBCKT split A1 A2 B1 VGND VNB Y
MMNA0 Y A1 sndA1 VNB nfet_01v8 m=2 w=0.65 l=0.15
MMNA1 sndA1 A2 VGND VNB nfet_01v8 m=2 w=0.65 l=0.15
MMNB0 Y B1 VGND VNB nfet_01v8 m=2 w=0.65 l=0.15
.ENDS split
.SUBCKT unequal A1 A2 VGND VNB Y
MMNA0 Y A1 sndA1 VNB nfet_01v8 m=2 w=0.65 l=0.15
MMNA1 sndA1 A2 VGND VNB nfet_01v8 m=3 w=0.65 l=0.15
.ENDS unequal
.SUBCKT gated A1 A2 VGND VNB Y
MMNA0 Y A1 sndA1 VNB nfet_01v8 m=2 w=0.65 l=0.15
MMNA1 sndA1 A2 VGND VNB nfet_01v8 m=2 w=0.65 l=0.15
MMNC0 Y sndA1 VGND VNB nfet_01v8 m=1 w=0.42 l=0.15
.ENDS gated
.SUBCKT single A1 A2 VGND VNB Y
MMNA0 Y A1 sndA1 VNB nfet_01v8 m=1 w=0.65 l=0.15
MMNA1 sndA1 A2 VGND VNB nfet_01v8 m=1 w=0.65 l=0.15
.ENDS single
.SUBCKT garbled A1 A2 VGND VNB Y
MMNA0 Y A1 sndA1 VNB nfet_01v8 m=two w=0.65 l=0.15
MMNA1 sndA1 A2 VGND VNB nfet_01v8 m=2 w=0.65 l=0.15
.ENDS garbled
.SUBCKT short A1 VGND VNB
MMNA0 Y A1 VGND VNB nfet_01v8
.ENDS short
.SUBCKT wrong A1 VGND VNB Y
MMNA0 Y A1 VGND nfet_01v8 m=1
.ENDS wrong
