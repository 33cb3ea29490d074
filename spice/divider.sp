* Four-cell 2/3 modulus chain, N = 16 + P
.subckt divider VDD VSS CIN P0 P1 P2 P3 DIV_RST DIV

* chain, the last cell always enabled
X0 VDD VSS CIN MOD1 P0 DIV_RST CK1 MOD0 div23
X1 VDD VSS CK1 MOD2 P1 DIV_RST CK2 MOD1 div23
X2 VDD VSS CK2 MOD3 P2 DIV_RST CK3 MOD2 div23
X3 VDD VSS CK3 VDD P3 DIV_RST CK4 MOD3 div23

* output buffer
NpD1 DIVB MOD0 VDD VDD pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one fin, a light load on MOD0
NnD1 DIVB MOD0 VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one fin, a light load on MOD0
NpD2 DIV DIVB VDD VDD pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; drives the detector input and its line
NnD2 DIV DIVB VSS VSS nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; drives the detector input and its line

* wire loads
Cw1 CK1 VSS {0.15f*wire}
Cw2 CK2 VSS {0.15f*wire}
Cw3 CK3 VSS {0.15f*wire}
Cw4 CK4 VSS {0.15f*wire}
Cw5 MOD0 VSS {0.15f*wire}
Cw6 MOD1 VSS {0.15f*wire}
Cw7 MOD2 VSS {0.15f*wire}
Cw8 MOD3 VSS {0.15f*wire}
Cw9 DIVB VSS {0.15f*wire}
.ends divider
