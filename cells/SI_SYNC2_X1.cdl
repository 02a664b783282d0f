.INCLUDE SI_LOOP_STAGE.cdl
.INCLUDE SI_LAST_STAGE.cdl
.SUBCKT SI_SYNC2_X1 CLK D Q VGND VPWR VNB VPB
*.PININFO CLK:I D:I Q:O VGND:B VPWR:B VNB:B VPB:B
MNCLKN clkn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
MPCLKN clkn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.555 l=0.15 m=2
MNCLKQ clkq CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
MPCLKQ clkq CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.555 l=0.15 m=2
MNCLKP clkp clkq VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
MPCLKP clkp clkq VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.555 l=0.15 m=3
MNINPUT db D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MPINPUT db D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
X1 db q1 m1 m1b q1b clkp clkn VGND VPWR VNB VPB SI_LOOP_STAGE
X2 q1b q2 m2 m2b q2b clkp clkn VGND VPWR VNB VPB SI_LAST_STAGE
MNOUT Q q2b VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MPOUT Q q2b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.235 l=0.15
.ENDS SI_SYNC2_X1
