* Tapered output clock buffer for the 20 fF CLKOUT line
.subckt outbuf VDD VSS IN CLKOUT
* taper of about 3 per stage into 20 fF and the 2 fF line; the first stage loads OUTC lightly
Np1 O1 IN VDD VDD pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; loads OUTC like a two-fin inverter
Nn1 O1 IN VSS VSS nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; loads OUTC like a two-fin inverter
Np2 O2 O1 VDD VDD pmos_lvt nfin=6 l=20n asej=5.508e-15 adej=5.508e-15 psej=7.32e-07 pdej=7.32e-07 ; taper of three
Nn2 O2 O1 VSS VSS nmos_lvt nfin=6 l=20n asej=5.508e-15 adej=5.508e-15 psej=7.32e-07 pdej=7.32e-07 ; taper of three
Np3 CLKOUT O2 VDD VDD pmos_lvt nfin=20 l=20n asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06 ; taper of three into 22 fF
Nn3 CLKOUT O2 VSS VSS nmos_lvt nfin=20 l=20n asej=1.836e-14 adej=1.836e-14 psej=2.44e-06 pdej=2.44e-06 ; taper of three into 22 fF
Cw1 O1 VSS {0.15f*wire}
Cw2 O2 VSS {0.15f*wire}
.ends outbuf
