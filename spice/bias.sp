* bias: constant-gm reference for the pumps, resistor-free ring reference, mid-supply
.subckt bias VDD VSS BIAS_EN IBN IBP IRING VMID

* enable
NEP1 ENB BIAS_EN VDD VDD pmos_lvt nfin=2 l=20n
NEN1 ENB BIAS_EN VSS VSS nmos_lvt nfin=2 l=20n
NEP2 EN ENB VDD VDD pmos_lvt nfin=1 l=20n
NEN2 EN ENB VSS VSS nmos_lvt nfin=1 l=20n

* constant-gm core
NGP1 NG PG VDD VDD pmos_lvt nfin=2 l=100n
NGP2 PG PG VDD VDD pmos_lvt nfin=2 l=100n
NGN1 NG NG VSS VSS nmos_lvt nfin=2 l=100n
NGN2 PG NG GS VSS nmos_lvt nfin=8 l=100n
RG GS VSS {21k*rscale}
CGP PG VDD {50f*cscale}
CGN NG VSS {50f*cscale}
NGOFFP PG EN VDD VDD pmos_lvt nfin=1 l=20n
NGOFFN NG ENB VSS VSS nmos_lvt nfin=1 l=20n

* constant-gm start-up
NGSU GST ENB VDD VDD pmos_lvt nfin=1 l=200n
NGSD GST NG VSS VSS nmos_lvt nfin=4 l=20n
NGSO GST ENB VSS VSS nmos_lvt nfin=1 l=20n
NGST PG GST VSS VSS nmos_lvt nfin=1 l=20n

* pump outputs
NIBN IBN PG VDD VDD pmos_lvt nfin=7 l=100n
NIBP IBP NG VSS VSS nmos_lvt nfin=7 l=100n

* ring reference core, current set by fin ratios and the thermal voltage
NRP1 GA PR VDD VDD pmos_lvt nfin=2 l=100n
NRP2 PR PR VDD VDD pmos_lvt nfin=2 l=100n
NRP3 VR PR VDD VDD pmos_lvt nfin=2 l=100n
NRN1 GA GA VSS VSS nmos_lvt nfin=16 l=20n
NRN2 PR GA X VSS nmos_lvt nfin=128 l=20n
NRR X VR VSS VSS nmos_lvt nfin=1 l=20n
NRD VR VR VSS VSS nmos_lvt nfin=1 l=60n
NROFFP PR EN VDD VDD pmos_lvt nfin=1 l=20n
NROFFN VR ENB VSS VSS nmos_lvt nfin=1 l=20n
NROFFG GA ENB VSS VSS nmos_lvt nfin=1 l=20n

* ring reference start-up
NRSU RST ENB VDD VDD pmos_lvt nfin=1 l=200n
NRSD RST VR VSS VSS nmos_lvt nfin=4 l=20n
NRSO RST ENB VSS VSS nmos_lvt nfin=1 l=20n
NRST PR RST VSS VSS nmos_lvt nfin=1 l=20n

* ring reference output stage, strong enough to charge the filter
NRP4 NQ PR VDD VDD pmos_lvt nfin=2 l=100n
NRQ1 NQ NQ VSS VSS nmos_lvt nfin=8 l=100n
NRQ2 PQ NQ VSS VSS nmos_lvt nfin=16 l=100n
NRPQ PQ PQ VDD VDD pmos_lvt nfin=8 l=100n
NROFFQ NQ ENB VSS VSS nmos_lvt nfin=1 l=20n

* ring reference filter, shorted for about 100 ns after enable
RD EN DL {500k*rscale}
CD DL VSS {200f*cscale}
NDP1 SH DL VDD VDD pmos_lvt nfin=1 l=20n
NDN1 SH DL VSS VSS nmos_lvt nfin=1 l=20n
NDP2 SHB SH VDD VDD pmos_lvt nfin=1 l=20n
NDN2 SHB SH VSS VSS nmos_lvt nfin=1 l=20n
RF PQ PF {13meg*rscale}
CF PF VDD {0.25p*cscale}
NFN PQ SH PF VSS nmos_lvt nfin=4 l=20n
NFP PQ SHB PF VDD pmos_lvt nfin=4 l=20n
NIR IRING PF VDD VDD pmos_lvt nfin=8 l=100n

* mid-supply divider
NMP MT ENB VDD VDD pmos_lvt nfin=8 l=20n
RM1 MT VMID {15k*rscale}
RM2 VMID MB {15k*rscale}
CM VMID VSS {100f*cscale}
NMN MB EN VSS VSS nmos_lvt nfin=6 l=20n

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
