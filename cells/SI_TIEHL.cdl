.SUBCKT SI_TIEHL HI LO VGND VPWR VNB VPB
*.PININFO HI:O LO:O VGND:B VPWR:B VNB:B VPB:B
MN LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MP HI LO VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS SI_TIEHL
