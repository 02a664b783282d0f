* stand-in for SI_TIEHL, written for tests/test_leakage.tcl and not extracted
.subckt SI_TIEHL HI LO VGND VPWR VNB VPB
X0 HI LO VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X1 VGND HI LO VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Cw0 HI LO 1.5e-16
.ends SI_TIEHL
