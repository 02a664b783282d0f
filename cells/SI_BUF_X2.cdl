.SUBCKT SI_BUF_X2 A X VGND VPWR VNB VPB
*.PININFO A:I X:O VGND:B VPWR:B VNB:B VPB:B
MN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.555 l=0.15
MN2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2
MP2 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.555 l=0.15 m=2
.ENDS SI_BUF_X2
