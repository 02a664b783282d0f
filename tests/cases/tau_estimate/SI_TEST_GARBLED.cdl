.INCLUDE
.SUBCKT SI_TEST_GARBLED A Y VGND VPWR VNB VPB
.ENDS SI_TEST_GARBLED
