.SUBCKT SI_TEST_STAGE A Y VGND VPWR VNB VPB
MN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
MP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ENDS SI_TEST_STAGE
