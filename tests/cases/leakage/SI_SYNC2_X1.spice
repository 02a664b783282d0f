* stand-in for SI_SYNC2_X1, written for tests/test_leakage.tcl and not extracted
.subckt SI_SYNC2_X1 CLK D Q VGND VPWR VNB VPB
X0 clkn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X1 VGND CLK clkn VNB sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X2 m CLK D VNB sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X3 D clkn m VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X4 Q m VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.265 pd=2.53 as=0.265 ps=2.53 w=1 l=0.15
X5 VGND m Q VNB sky130_fd_pr__nfet_01v8_lvt ad=0.2226 pd=2.21 as=0.2226 ps=2.21 w=0.84 l=0.15
X6 q1 Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X7 q1 Q VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X8 feedback_p Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.15
X9 m CLK feedback_p VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.15
X10 m clkn feedback_n VNB sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.15
X11 VGND Q feedback_n VNB sky130_fd_pr__nfet_01v8_lvt ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.15
Cw0 CLK clkn 1.5e-16
Cw1 D m 2e-17
Cw2 Q m 2e-16
Cw3 Q q1 1.2e-16
Cw4 q1 VGND 1e-16
.ends SI_SYNC2_X1
