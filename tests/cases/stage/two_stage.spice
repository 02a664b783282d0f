* a two-stage cut-down cell, written by hand for the cut's tests
.subckt SI_TEST_SYNC CLK D Q VGND VPWR VNB VPB
X0 q1 clkp m1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 m1b m1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
X2 x2_wn q1b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 x2_wp q1b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X4 m2 clkn x2_wn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 m2b m2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X6 Q q2b VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Cw0 q1b m2 1e-16
Cw1 m2 q2b 2e-16
Cw2 clkp VGND 3e-16
.ends SI_TEST_SYNC
