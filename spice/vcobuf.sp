* ring output buffer: restoring inverter and three branches
.subckt vcobuf VDD VSS IN OUTA OUTB OUTC

* restoring inverter, sized like the dummies on the other ring nodes
NRP A IN VDD VDD pmos_lvt nfin=3 l=20n
NRN A IN VSS VSS nmos_lvt nfin=2 l=20n

* divider branch
NAP OUTA A VDD VDD pmos_lvt nfin=4 l=20n
NAN OUTA A VSS VSS nmos_lvt nfin=3 l=20n

* prescaler branch
NBP OUTB A VDD VDD pmos_lvt nfin=4 l=20n
NBN OUTB A VSS VSS nmos_lvt nfin=3 l=20n

* output buffer branch
NCP OUTC A VDD VDD pmos_lvt nfin=4 l=20n
NCN OUTC A VSS VSS nmos_lvt nfin=3 l=20n

C1 A VSS {0.15f*wire}
.ends vcobuf
