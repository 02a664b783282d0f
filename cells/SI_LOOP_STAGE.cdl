.SUBCKT SI_LOOP_STAGE D Q M MB QB CLKP CLKN VGND VPWR VNB VPB
*.PININFO D:I Q:O M:B MB:B QB:B CLKP:I CLKN:I VGND:B VPWR:B VNB:B VPB:B
MPWDATA WP D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MPWCLOCK M CLKP WP VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
MNWCLOCK M CLKN WN VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
MNWDATA WN D VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
MNMHOLD M CLKP FM VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
MPMHOLD M CLKN FM VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
MNMINV FM MB VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
MPMINV FM MB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
MNMNAND MB M VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
MPMNAND MB M VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
MPSINPUT PS MB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
MPSCLOCK Q CLKN PS VPB sky130_fd_pr__pfet_01v8_hvt w=0.6 l=0.15
MNSCLOCK Q CLKP NS VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
MNSINPUT NS MB VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
MNSHOLD Q CLKN FS VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
MPSHOLD Q CLKP FS VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
MNSINV FS QB VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
MPSINV FS QB VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
MNSNAND QB Q VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
MPSNAND QB Q VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ENDS SI_LOOP_STAGE
