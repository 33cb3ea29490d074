* TSPC 2/3 cell of the modulus chain
.subckt div23 VDD VSS CIN MODIN P RST OUT MODOUT

* logic inputs, static, one fin; P is inverted twice because the MOD stage needs it true
NpPB PB P VDD VDD pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; P is static, one fin
NnPB PB P VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; P is static, one fin
NpPI PI PB VDD VDD pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; P is static, one fin
NnPI PI PB VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; P is static, one fin
NpRB RSTB RST VDD VDD pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; reset edge is not timed, one fin
NnRB RSTB RST VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; reset edge is not timed, one fin

* output flop, next OUT = NOR(OUT, MOD), two fins for the first cell at CIN
NpA1a A1U OUTB VDD VDD pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; two in series, two fins for CIN in the first cell
NpA1b A1U MODB VDD VDD pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; two in series, two fins
NpA1c A1 CIN A1U VDD pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; clock, as its stack
NnA1a A1 OUTB A1D VSS nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; two in series, two fins
NnA1b A1D MODB VSS VSS nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; two in series, two fins
* clock device next to OUTB, so OUTB is cut off from its stack while CIN is low
NpA2 A2 CIN VDD VDD pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; precharge within half a CIN period
NnA2a A2 A1 A2D VSS nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; two in series, two fins
NnA2b A2D CIN VSS VSS nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; clock, as its stack
NpA3 OUTB A2 VDD VDD pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; OUTB drives about 15 fins of gate
NnA3a OUTB CIN A3D VSS nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; clock, three in series, two fins
NnA3b A3D A2 A3R VSS nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; three in series, two fins
NnA3c A3R RSTB VSS VSS nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; reset series device, as its stack
* reset pull-up, one fin, it only has to win against a cut-off stack
NpA3r OUTB RSTB VDD VDD pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; reset only, wins against a cut-off stack

* modulus flop, next MOD = (not OUT and not MOD and MODIN) or (MODOUT and P)
NpB1a B1U OUTB VDD VDD pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; three in series, two fins for CIN in the first cell
NpB1b B1U MODB VDD VDD pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; three in series, two fins
NpB1c B1U MODIN VDD VDD pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; three in series, two fins
NpB1d B1V MODOUT B1U VDD pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; three in series, two fins
NpB1e B1V PI B1U VDD pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; three in series, two fins
NpB1f B1 CIN B1V VDD pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; clock, as its stack
* slow MODIN and static P at the top of their stacks, against charge sharing into B1
NnB1a B1 MODIN B1D1 VSS nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; three in series, two fins
NnB1b B1D1 MODB B1D2 VSS nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; three in series, two fins
NnB1c B1D2 OUTB VSS VSS nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; three in series, two fins
NnB1d B1 PI B1D3 VSS nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; two in series, two fins
NnB1e B1D3 MODOUT VSS VSS nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; two in series, two fins
NpB2 B2 CIN VDD VDD pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; precharge within half a CIN period
NnB2a B2 B1 B2D VSS nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; two in series, two fins
NnB2b B2D CIN VSS VSS nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; clock, as its stack
NpB3 MODB B2 VDD VDD pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; MODB drives 11 fins of gate
NnB3a MODB CIN B3D VSS nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; clock, three in series, two fins
NnB3b B3D B2 B3R VSS nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; three in series, two fins
NnB3c B3R RSTB VSS VSS nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; reset series device, as its stack
* reset pull-up
NpB3r MODB RSTB VDD VDD pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; reset only, wins against a cut-off stack

* MODOUT = OUT and MOD, light pull-down for the series pull-up
NpM1 MU OUTB VDD VDD pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; series pull-up, two fins
NpM2 MODOUT MODB MU VDD pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; series pull-up, two fins
NnM1 MODOUT OUTB VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one fin, balances the series pull-up
NnM2 MODOUT MODB VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one fin, balances the series pull-up
* OUT drives the next cell's clock
NpO OUT OUTB VDD VDD pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; drives the next cell's 16 fins of clock
NnO OUT OUTB VSS VSS nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; drives the next cell's 16 fins of clock

* wire loads
Cw1 PB VSS {0.15f*wire}
Cw2 PI VSS {0.15f*wire}
Cw3 RSTB VSS {0.15f*wire}
Cw4 A1U VSS {0.15f*wire}
Cw5 A1D VSS {0.15f*wire}
Cw6 A1 VSS {0.15f*wire}
Cw7 A2D VSS {0.15f*wire}
Cw8 A2 VSS {0.15f*wire}
Cw9 A3D VSS {0.15f*wire}
Cw10 A3R VSS {0.15f*wire}
Cw11 OUTB VSS {0.15f*wire}
Cw12 B1U VSS {0.15f*wire}
Cw13 B1V VSS {0.15f*wire}
Cw14 B1D1 VSS {0.15f*wire}
Cw15 B1D2 VSS {0.15f*wire}
Cw16 B1D3 VSS {0.15f*wire}
Cw17 B1 VSS {0.15f*wire}
Cw18 B2D VSS {0.15f*wire}
Cw19 B2 VSS {0.15f*wire}
Cw20 B3D VSS {0.15f*wire}
Cw21 B3R VSS {0.15f*wire}
Cw22 MODB VSS {0.15f*wire}
Cw23 MU VSS {0.15f*wire}
.ends div23
