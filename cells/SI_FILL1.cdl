.SUBCKT SI_FILL1 VGND VPWR VNB VPB
*.PININFO VGND:B VPWR:B VNB:B VPB:B
.ENDS SI_FILL1
