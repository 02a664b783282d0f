* Two linear transconductors on capacitors. The difference x = v(a) - v(b)
* obeys C dx/dt = (gm - g0) x + ioff while CLK is low, so tau = C / (gm - g0)
* and the pair balances at x = -ioff / (gm - g0). The transconductance
* saturates through tanh far above the levels that the bench reads.
.subckt LINEAR_PAIR CLK D RN Q VGND VPWR VNB VPB
.param cpair=20f gm=1.1m g0=0.1m ioff=0 vsat=0.4
Emid mid VGND VPWR VGND 0.5
Ca a VGND {cpair}
Cb b VGND {cpair}
Ra a mid {1/g0}
Rb b mid {1/g0}
Ba VGND a i={gm/2*vsat*tanh((v(a)-v(b))/vsat)*(1-v(CLK)/v(VPWR))}
Bb VGND b i={-gm/2*vsat*tanh((v(a)-v(b))/vsat)*(1-v(CLK)/v(VPWR))}
Ioff VGND a {ioff}
Eq Q VGND a VGND 1
Rd D VGND 1meg
Rrn RN VGND 1meg
.ends LINEAR_PAIR
