.SUBCKT SI_INV_X2 A Y VGND VPWR VNB VPB
*.PININFO A:I Y:O VGND:B VPWR:B VNB:B VPB:B
MN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 m=2
MP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.33 l=0.15 m=2
.ENDS SI_INV_X2
