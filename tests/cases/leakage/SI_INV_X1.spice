* stand-in for SI_INV_X1, written for tests/test_leakage.tcl and not extracted
.subckt SI_INV_X1 A Y VGND VPWR VNB VPB
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.35245 pd=3.19 as=0.35245 ps=3.19 w=1.33 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1855 pd=1.93 as=0.1855 ps=1.93 w=0.7 l=0.15
Cw0 A Y 5e-17
Cw1 VGND Y 9e-17
Cw2 VPWR Y 1.4e-16
.ends SI_INV_X1
