.INCLUDE SI_TEST_STAGE.cdl
.SUBCKT SI_TEST_TOP A Y VGND VPWR VNB VPB
*.PININFO A:I Y:O VGND:B VPWR:B VNB:B VPB:B
X1 A mid VGND VPWR VNB VPB SI_TEST_STAGE
MNOUT Y mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MPOUT Y mid VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 m=2
.ENDS SI_TEST_TOP
