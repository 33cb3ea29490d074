* bias: constant-gm reference for the pumps, resistor-free ring reference, mid-supply
.subckt bias VDD VSS BIAS_EN IBN IBP IRING VMID

* enable
NEP1 ENB BIAS_EN VDD VDD pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; drives both enable lines
NEN1 ENB BIAS_EN VSS VSS nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; drives both enable lines
NEP2 EN ENB VDD VDD pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; gate load only
NEN2 EN ENB VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; gate load only

* constant-gm core
NGP1 NG PG VDD VDD pmos_lvt nfin=2 l=100n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; long for mirror accuracy
NGP2 PG PG VDD VDD pmos_lvt nfin=2 l=100n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; long for mirror accuracy
NGN1 NG NG VSS VSS nmos_lvt nfin=2 l=100n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; unit device of the gm loop
NGN2 PG NG GS VSS nmos_lvt nfin=8 l=100n asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07 ; 4x the unit, sets the gm ratio
RG GS VSS {21k*rscale}
CGP PG VDD {50f*cscale}
CGN NG VSS {50f*cscale}
NGOFFP PG EN VDD VDD pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; pulls PG to the rail while off
NGOFFN NG ENB VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; pulls NG to ground while off

* constant-gm start-up
NGSU GST ENB VDD VDD pmos_lvt nfin=1 l=200n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; weak pull-up, a few uA at most
NGSD GST NG VSS VSS nmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07 ; turns the start-up off once NG rises
NGSO GST ENB VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; holds the start-up off while disabled
NGST PG GST VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; start-up kick into PG

* pump outputs
NIBN IBN PG VDD VDD pmos_lvt nfin=7 l=100n asej=6.426e-15 adej=6.426e-15 psej=8.54e-07 pdej=8.54e-07 ; 3.5x the core, 10 uA into the pump
NIBP IBP NG VSS VSS nmos_lvt nfin=7 l=100n asej=6.426e-15 adej=6.426e-15 psej=8.54e-07 pdej=8.54e-07 ; 3.5x the core, 10 uA from the pump

* ring reference core, current set by fin ratios and the thermal voltage
NRP1 GA PR VDD VDD pmos_lvt nfin=2 l=100n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; unit PMOS mirror of the ring core
NRP2 PR PR VDD VDD pmos_lvt nfin=2 l=100n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; diode of the ring core mirror
NRP3 VR PR VDD VDD pmos_lvt nfin=2 l=100n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; feeds the diode NRD
NRN1 GA GA VSS VSS nmos_lvt nfin=16 l=20n asej=1.469e-14 adej=1.469e-14 psej=1.952e-06 pdej=1.952e-06 ; weak-inversion diode, 1x
NRN2 PR GA X VSS nmos_lvt nfin=128 l=20n asej=1.175e-13 adej=1.175e-13 psej=1.562e-05 pdej=1.562e-05 ; 8x NRN1, puts UT ln 8 on X
NRR X VR VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; triode device across UT ln 8
NRD VR VR VSS VSS nmos_rvt nfin=3 l=26n asej=2.754e-15 adej=2.754e-15 psej=3.66e-07 pdej=3.66e-07 ; rvt at 26 nm nulls the temperature slope
NROFFP PR EN VDD VDD pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; PR to the rail while off
NROFFN VR ENB VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; VR to ground while off
NROFFG GA ENB VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; GA to ground while off

* ring reference start-up
NRSU RST ENB VDD VDD pmos_lvt nfin=1 l=200n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; weak pull-up, a few uA at most
NRSD RST VR VSS VSS nmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07 ; turns the start-up off once VR rises
NRSO RST ENB VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; holds the start-up off while disabled
NRST PR RST VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; start-up kick into PR

* ring reference output stage, strong enough to charge the filter
NRP4 NQ PR VDD VDD pmos_lvt nfin=2 l=100n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; copies the core current
NRQ1 NQ NQ VSS VSS nmos_lvt nfin=8 l=100n asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07 ; diode, 100 nm like its mirror
NRQ2 PQ NQ VSS VSS nmos_lvt nfin=16 l=100n asej=1.469e-14 adej=1.469e-14 psej=1.952e-06 pdej=1.952e-06 ; 2x, drives the filtered diode
NRPQ PQ PQ VDD VDD pmos_lvt nfin=8 l=100n asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07 ; diode behind the filter
NROFFQ NQ ENB VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; NQ to ground while off

* ring reference filter, shorted for about 100 ns after enable
RD EN DL {500k*rscale}
CD DL VSS {200f*cscale}
NDP1 SH DL VDD VDD pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; gate load only
NDN1 SH DL VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; gate load only
NDP2 SHB SH VDD VDD pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; gate load only
NDN2 SHB SH VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; gate load only
RF PQ PF {13meg*rscale}
CF PF VDD {0.25p*cscale}
NFN PQ SH PF VSS nmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07 ; short across RF, a few kOhm
NFP PQ SHB PF VDD pmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07 ; short across RF, a few kOhm
NIR IRING PF VDD VDD pmos_lvt nfin=12 l=100n asej=1.102e-14 adej=1.102e-14 psej=1.464e-06 pdej=1.464e-06 ; 1.5x the filtered diode, about 9.3 uA

* mid-supply divider
NMP MT ENB VDD VDD pmos_lvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07 ; switch, small next to 15 kOhm
RM1 MT VMID {15k*rscale}
RM2 VMID MB {15k*rscale}
CM VMID VSS {100f*cscale}
NMN MB EN VSS VSS nmos_lvt nfin=6 l=20n asej=5.508e-15 adej=5.508e-15 psej=7.32e-07 pdej=7.32e-07 ; switch, small next to 15 kOhm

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
