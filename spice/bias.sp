* bias: constant-gm reference for the pumps, resistor-free ring reference, mid-supply
.subckt bias VDD VSS BIAS_EN IBN IBP IRING VMID

* enable
NEP1 ENB BIAS_EN VDD VDD pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
NEN1 ENB BIAS_EN VSS VSS nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
NEP2 EN ENB VDD VDD pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
NEN2 EN ENB VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* constant-gm core
NGP1 NG PG VDD VDD pmos_lvt nfin=2 l=100n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
NGP2 PG PG VDD VDD pmos_lvt nfin=2 l=100n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
NGN1 NG NG VSS VSS nmos_lvt nfin=2 l=100n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
NGN2 PG NG GS VSS nmos_lvt nfin=8 l=100n asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
RG GS VSS {21k*rscale}
CGP PG VDD {50f*cscale}
CGN NG VSS {50f*cscale}
NGOFFP PG EN VDD VDD pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
NGOFFN NG ENB VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* constant-gm start-up
NGSU GST ENB VDD VDD pmos_lvt nfin=1 l=200n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
NGSD GST NG VSS VSS nmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
NGSO GST ENB VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
NGST PG GST VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* pump outputs
NIBN IBN PG VDD VDD pmos_lvt nfin=7 l=100n asej=6.426e-15 adej=6.426e-15 psej=8.54e-07 pdej=8.54e-07
NIBP IBP NG VSS VSS nmos_lvt nfin=7 l=100n asej=6.426e-15 adej=6.426e-15 psej=8.54e-07 pdej=8.54e-07

* ring reference core, current set by fin ratios and the thermal voltage
NRP1 GA PR VDD VDD pmos_lvt nfin=2 l=100n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
NRP2 PR PR VDD VDD pmos_lvt nfin=2 l=100n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
NRP3 VR PR VDD VDD pmos_lvt nfin=2 l=100n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
NRN1 GA GA VSS VSS nmos_lvt nfin=16 l=20n asej=1.469e-14 adej=1.469e-14 psej=1.952e-06 pdej=1.952e-06
NRN2 PR GA X VSS nmos_lvt nfin=128 l=20n asej=1.175e-13 adej=1.175e-13 psej=1.562e-05 pdej=1.562e-05
NRR X VR VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
NRD VR VR VSS VSS nmos_lvt nfin=1 l=60n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
NROFFP PR EN VDD VDD pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
NROFFN VR ENB VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
NROFFG GA ENB VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* ring reference start-up
NRSU RST ENB VDD VDD pmos_lvt nfin=1 l=200n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
NRSD RST VR VSS VSS nmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
NRSO RST ENB VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
NRST PR RST VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* ring reference output stage, strong enough to charge the filter
NRP4 NQ PR VDD VDD pmos_lvt nfin=2 l=100n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
NRQ1 NQ NQ VSS VSS nmos_lvt nfin=8 l=100n asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
NRQ2 PQ NQ VSS VSS nmos_lvt nfin=16 l=100n asej=1.469e-14 adej=1.469e-14 psej=1.952e-06 pdej=1.952e-06
NRPQ PQ PQ VDD VDD pmos_lvt nfin=8 l=100n asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
NROFFQ NQ ENB VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* ring reference filter, shorted for about 100 ns after enable
RD EN DL {500k*rscale}
CD DL VSS {200f*cscale}
NDP1 SH DL VDD VDD pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
NDN1 SH DL VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
NDP2 SHB SH VDD VDD pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
NDN2 SHB SH VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
RF PQ PF {13meg*rscale}
CF PF VDD {0.25p*cscale}
NFN PQ SH PF VSS nmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
NFP PQ SHB PF VDD pmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07
NIR IRING PF VDD VDD pmos_lvt nfin=8 l=100n asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07

* mid-supply divider
NMP MT ENB VDD VDD pmos_lvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
RM1 MT VMID {15k*rscale}
RM2 VMID MB {15k*rscale}
CM VMID VSS {100f*cscale}
NMN MB EN VSS VSS nmos_lvt nfin=6 l=20n asej=5.508e-15 adej=5.508e-15 psej=7.32e-07 pdej=7.32e-07

C1 ENB VSS {0.15f*wire}
C2 EN VSS {0.15f*wire}
C3 NG VSS {0.15f*wire}
C4 PG VSS {0.15f*wire}
C5 GS VSS {0.15f*wire}
C6 GST VSS {0.15f*wire}
C7 GA VSS {0.15f*wire}
C8 PR VSS {0.15f*wire}
C9 VR VSS {0.15f*wire}
C10 X VSS {0.15f*wire}
C11 RST VSS {0.15f*wire}
C12 DL VSS {0.15f*wire}
C13 SH VSS {0.15f*wire}
C14 SHB VSS {0.15f*wire}
C15 PF VSS {0.15f*wire}
C16 MT VSS {0.15f*wire}
C17 MB VSS {0.15f*wire}
C18 NQ VSS {0.15f*wire}
C19 PQ VSS {0.15f*wire}
.ends bias
