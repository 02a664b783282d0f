.SUBCKT SI_TAP VGND VPWR
*.PININFO VGND:B VPWR:B
.ENDS SI_TAP
