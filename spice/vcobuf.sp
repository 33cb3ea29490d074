* ring output buffer: restoring inverter and three branches
.subckt vcobuf VDD VSS IN OUTA OUTB OUTC

* restoring inverter, sized like the dummies on the other ring nodes
NRP A IN VDD VDD pmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=3.66e-07 pdej=3.66e-07 ; small, so the ring node sees little load
NRN A IN VSS VSS nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; small, so the ring node sees little load

* divider branch
NAP OUTA A VDD VDD pmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07 ; drives the divider's input
NAN OUTA A VSS VSS nmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=3.66e-07 pdej=3.66e-07 ; drives the divider's input

* prescaler branch
NBP OUTB A VDD VDD pmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07 ; drives the prescaler's input
NBN OUTB A VSS VSS nmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=3.66e-07 pdej=3.66e-07 ; drives the prescaler's input

* output buffer branch
NCP OUTC A VDD VDD pmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07 ; drives the output buffer
NCN OUTC A VSS VSS nmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=3.66e-07 pdej=3.66e-07 ; drives the output buffer

* wire estimate, 0.15 fF a node
C1 A VSS {0.15f*wire}
.ends vcobuf
