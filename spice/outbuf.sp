* Tapered output clock buffer for the 20 fF CLKOUT line
.subckt outbuf VDD VSS IN CLKOUT
* taper of about 3 per stage into 20 fF and the 2 fF line; the first stage loads OUTC lightly
Np1 O1 IN VDD VDD pmos_lvt nfin=2 l=20n
Nn1 O1 IN VSS VSS nmos_lvt nfin=2 l=20n
Np2 O2 O1 VDD VDD pmos_lvt nfin=6 l=20n
Nn2 O2 O1 VSS VSS nmos_lvt nfin=6 l=20n
Np3 CLKOUT O2 VDD VDD pmos_lvt nfin=20 l=20n
Nn3 CLKOUT O2 VSS VSS nmos_lvt nfin=20 l=20n
Cw1 O1 VSS {0.15f*wire}
Cw2 O2 VSS {0.15f*wire}
.ends outbuf
