* stand-in for SI_BUF_X2, written for tests/test_leakage.tcl and not extracted
.subckt SI_BUF_X2 A X VGND VPWR VNB VPB
X0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.33 l=0.15
X3 VGND n1 X VNB sky130_fd_pr__nfet_01v8 w=0.7 l=0.15
Cw0 n1 X 1e-16
.ends SI_BUF_X2
