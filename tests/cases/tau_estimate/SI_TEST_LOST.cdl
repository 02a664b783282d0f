.INCLUDE SI_TEST_MISSING.cdl
.SUBCKT SI_TEST_LOST A Y VGND VPWR VNB VPB
X1 A Y VGND VPWR VNB VPB SI_TEST_MISSING
.ENDS SI_TEST_LOST
