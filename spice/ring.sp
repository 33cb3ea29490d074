* three-stage current-starved ring with binary capacitor bands
.subckt ring VDD VSS VSP VSN BAND0 BAND1 BAND2 BAND3 OUT

* band inputs, a bank is switched in while its bit is low
NBP0 BANDB0 BAND0 VDD VDD pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; inverts the band bit
NBN0 BANDB0 BAND0 VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; inverts the band bit
NBP1 BANDB1 BAND1 VDD VDD pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; inverts the band bit
NBN1 BANDB1 BAND1 VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; inverts the band bit
NBP2 BANDB2 BAND2 VDD VDD pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; inverts the band bit
NBN2 BANDB2 BAND2 VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; inverts the band bit
NBP3 BANDB3 BAND3 VDD VDD pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; inverts the band bit
NBN3 BANDB3 BAND3 VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; inverts the band bit

* stages
X1 VDD VSS VSP VSN OUT N1 BANDB0 BANDB1 BANDB2 BANDB3 ring_stage
X2 VDD VSS VSP VSN N1 N2 BANDB0 BANDB1 BANDB2 BANDB3 ring_stage
X3 VDD VSS VSP VSN N2 OUT BANDB0 BANDB1 BANDB2 BANDB3 ring_stage

* dummy buffers, so that N1 and N2 carry the load of OUT
NDP1 D1 N1 VDD VDD pmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=3.66e-07 pdej=3.66e-07 ; copy of the buffer's input inverter
NDN1 D1 N1 VSS VSS nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; copy of the buffer's input inverter
NDP2 D2 N2 VDD VDD pmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=3.66e-07 pdej=3.66e-07 ; copy of the buffer's input inverter
NDN2 D2 N2 VSS VSS nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; copy of the buffer's input inverter
NDP1B E1 D1 VDD VDD pmos_lvt nfin=12 l=20n asej=1.102e-14 adej=1.102e-14 psej=1.464e-06 pdej=1.464e-06 ; the buffer's three branches as one
NDN1B E1 D1 VSS VSS nmos_lvt nfin=9 l=20n asej=8.262e-15 adej=8.262e-15 psej=1.098e-06 pdej=1.098e-06 ; the buffer's three branches as one
NDP2B E2 D2 VDD VDD pmos_lvt nfin=12 l=20n asej=1.102e-14 adej=1.102e-14 psej=1.464e-06 pdej=1.464e-06 ; the buffer's three branches as one
NDN2B E2 D2 VSS VSS nmos_lvt nfin=9 l=20n asej=8.262e-15 adej=8.262e-15 psej=1.098e-06 pdej=1.098e-06 ; the buffer's three branches as one
CX1 N1 VSS {0.35f*wire} ; OUT's wire between blocks, less C1
CX2 N2 VSS {0.35f*wire} ; OUT's wire between blocks, less C2

* wire estimate, 0.15 fF a node
C1 N1 VSS {0.15f*wire}
C2 N2 VSS {0.15f*wire}
C3 BANDB0 VSS {0.15f*wire}
C4 BANDB1 VSS {0.15f*wire}
C5 BANDB2 VSS {0.15f*wire}
C6 BANDB3 VSS {0.15f*wire}
C7 D1 VSS {0.15f*wire}
C8 D2 VSS {0.15f*wire}
C9 E1 VSS {0.15f*wire}
C10 E2 VSS {0.15f*wire}
.ends ring

.subckt ring_stage VDD VSS VSP VSN IN OUT S0 S1 S2 S3

* current-starved inverter, starving devices 4/3 of the bias diodes in v2i
* The starving is light, so the inverter's own drive sets part of each edge and the stage speeds
* up with its supply. Harder starving cut supply pushing but cost jitter.
NPS VP VSP VDD VDD pmos_lvt nfin=64 l=40n asej=5.875e-14 adej=5.875e-14 psej=7.808e-06 pdej=7.808e-06 ; 4/3 of the VSP diode, twice minimum length
NP OUT IN VP VDD pmos_lvt nfin=64 l=20n asej=5.875e-14 adej=5.875e-14 psej=7.808e-06 pdej=7.808e-06 ; wide, so NPS sets most of the current
NN OUT IN VN VSS nmos_lvt nfin=48 l=20n asej=4.406e-14 adej=4.406e-14 psej=5.856e-06 pdej=5.856e-06 ; wide, so NNS sets most of the current
NNS VN VSN VSS VSS nmos_lvt nfin=48 l=40n asej=4.406e-14 adej=4.406e-14 psej=5.856e-06 pdej=5.856e-06 ; 4/3 of the VSN diode, twice minimum length

* fixed load and band bank
CF OUT VSS {4f*cscale} ; sets band 15, about 9 GHz at tt
CB0 OUT B0 {2.7f*cscale} ; LSB, sets the top band's step
CB1 OUT B1 {5.4f*cscale} ; 2x LSB
CB2 OUT B2 {10.8f*cscale} ; 4x LSB
CB3 OUT B3 {21.6f*cscale} ; 8x LSB, sets band 0 with the others
NS0 B0 S0 VSS VSS nmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=3.66e-07 pdej=3.66e-07 ; on-resistance scaled to its bank
NS1 B1 S1 VSS VSS nmos_lvt nfin=6 l=20n asej=5.508e-15 adej=5.508e-15 psej=7.32e-07 pdej=7.32e-07 ; on-resistance scaled to its bank
NS2 B2 S2 VSS VSS nmos_lvt nfin=12 l=20n asej=1.102e-14 adej=1.102e-14 psej=1.464e-06 pdej=1.464e-06 ; on-resistance scaled to its bank
NS3 B3 S3 VSS VSS nmos_lvt nfin=24 l=20n asej=2.203e-14 adej=2.203e-14 psej=2.928e-06 pdej=2.928e-06 ; on-resistance scaled to its bank

* off-bank holds
* A floating bank node follows OUT below ground and turns its switch partly on. While the switch is
* off, a small current from VDD holds the node's mean near VDD and its low point about 0.35 V
* above ground. The current is limited, so the hold passes little of the node's swing.
* Each H node is the diffusion shared by its pair, so it carries no wire estimate.
NG0 H0 S0 VDD VDD pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; turns the hold on while the bank is off
NH0 B0 VSP H0 VDD pmos_lvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; a 48th of the VSP diode, 6 uA at tt, far above its switch's leakage at 125 C
NG1 H1 S1 VDD VDD pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; turns the hold on while the bank is off
NH1 B1 VSP H1 VDD pmos_lvt nfin=2 l=40n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; twice NH0 for twice the bank and its switch
NG2 H2 S2 VDD VDD pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; turns the hold on while the bank is off
NH2 B2 VSP H2 VDD pmos_lvt nfin=4 l=40n asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07 ; twice NH1
NG3 H3 S3 VDD VDD pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; turns the hold on while the bank is off
NH3 B3 VSP H3 VDD pmos_lvt nfin=8 l=40n asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07 ; twice NH2

* wire estimate, 0.15 fF a node
C1 VP VSS {0.15f*wire}
C2 VN VSS {0.15f*wire}
C3 B0 VSS {0.15f*wire}
C4 B1 VSS {0.15f*wire}
C5 B2 VSS {0.15f*wire}
C6 B3 VSS {0.15f*wire}
.ends ring_stage
