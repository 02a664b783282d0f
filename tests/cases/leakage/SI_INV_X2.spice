* stand-in for SI_INV_X2, written for tests/test_leakage.tcl and not extracted
.subckt SI_INV_X2 A Y VGND VPWR VNB VPB
X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.35245 pd=3.19 as=0.1862 ps=1.61 w=1.33 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1862 pd=1.61 as=0.35245 ps=3.19 w=1.33 l=0.15
X2 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.1855 pd=1.93 as=0.098 ps=0.98 w=0.7 l=0.15
X3 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.098 pd=0.98 as=0.1855 ps=1.93 w=0.7 l=0.15
Cw0 A Y 1e-16
Cw1 VGND Y 1.1e-16
Cw2 VPWR Y 2e-16
.ends SI_INV_X2
