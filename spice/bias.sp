* bias: resistor-free reference for the ring and the pumps, mid-supply
.subckt bias VDD VSS BIAS_EN IBN IBP IRING VMID

* enable
NEP1 ENB BIAS_EN VDD VDD pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; inverts BIAS_EN
NEN1 ENB BIAS_EN VSS VSS nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; inverts BIAS_EN
NEP2 EN ENB VDD VDD pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; makes EN from ENB
NEN2 EN ENB VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; makes EN from ENB

* ring reference core, current set by fin ratios and the thermal voltage
NRP1 GA PR VDD VDD pmos_lvt nfin=2 l=100n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; unit PMOS mirror of the ring core
NRP2 PR PR VDD VDD pmos_lvt nfin=2 l=100n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; diode of the ring core mirror
NRP3 VR PR VDD VDD pmos_lvt nfin=2 l=100n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; feeds the diode NRD
NRN1 GA GA VSS VSS nmos_lvt nfin=16 l=20n asej=1.469e-14 adej=1.469e-14 psej=1.952e-06 pdej=1.952e-06 ; weak-inversion diode, 1x
NRN2 PR GA X VSS nmos_lvt nfin=122 l=20n asej=1.12e-13 adej=1.12e-13 psej=1.488e-05 pdej=1.488e-05 ; 7.6x NRN1, puts UT ln 7.6 on X, which sets the core current with this NRD
NRR X VR VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; triode device across UT ln 7.6
NRD VR VR VSS VSS nmos_rvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; with the stack, nulls the temperature slope
NRDS1 VR VR VRS1 VSS nmos_rvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; three-gate stack beside NRD, tunes the slope
NRDS2 VRS1 VR VRS2 VSS nmos_rvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; three-gate stack beside NRD, tunes the slope
NRDS3 VRS2 VR VSS VSS nmos_rvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; three-gate stack beside NRD, tunes the slope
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
NRQ2 PQ NQ VSS VSS nmos_lvt nfin=128 l=100n asej=1.175e-13 adej=1.175e-13 psej=1.562e-05 pdej=1.562e-05 ; 16x, charges CF within the short
NRPQ PQ PQ VDD VDD pmos_lvt nfin=64 l=100n asej=5.875e-14 adej=5.875e-14 psej=7.808e-06 pdej=7.808e-06 ; diode behind the filter
NROFFQ NQ ENB VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; NQ to ground while off

* pump outputs
* From -40 to 125 C, IBN stays within 0.8 % and IBP falls by 2.6 to 4.0 % (ring bench reference
* points at tt, ss_hot and ff_cold, schematic, commit cd6fc44).
NRQ3 PB NQ VSS VSS nmos_lvt nfin=8 l=100n asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07 ; copies the core current for IBN
NPB PB PB VDD VDD pmos_lvt nfin=4 l=100n asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07 ; as dense as the filtered diode, but fast
NIBN IBN PB VDD VDD pmos_lvt nfin=14 l=100n asej=1.285e-14 adej=1.285e-14 psej=1.708e-06 pdej=1.708e-06 ; 3.5x the core, 10.4 uA
NIBP IBP NQ VSS VSS nmos_lvt nfin=28 l=100n asej=2.57e-14 adej=2.57e-14 psej=3.416e-06 pdej=3.416e-06 ; 3.5x the core, 10.0 uA

* ring reference filter, shorted for about 100 ns after enable
RD EN DL {500k*rscale} ; about 100 ns with CD
CD DL VSS {200f*cscale} ; about 100 ns with RD
NDP1 SH DL VDD VDD pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; squares the RC delay up
NDN1 SH DL VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; squares the RC delay up
NDP2 SHB SH VDD VDD pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; SHB for the short's PMOS
NDN2 SHB SH VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; SHB for the short's PMOS
RF PQ PF {3.25meg*rscale} ; 24 kHz with CF, low enough that NIR's gate leakage barely moves PF
CF PF VDD {2p*cscale} ; 24 kHz with RF, large so that RF's noise stays off IRING, to VDD like the diode
NFN PQ SH PF VSS nmos_lvt nfin=16 l=20n asej=1.469e-14 adej=1.469e-14 psej=1.952e-06 pdej=1.952e-06 ; short across RF, wide enough to charge CF within the short
NFP PQ SHB PF VDD pmos_lvt nfin=16 l=20n asej=1.469e-14 adej=1.469e-14 psej=1.952e-06 pdej=1.952e-06 ; short across RF, wide enough to charge CF within the short
NIR IRING PF VDD VDD pmos_lvt nfin=148 l=100n asej=1.359e-13 adej=1.359e-13 psej=1.806e-05 pdej=1.806e-05 ; 2.3x the filtered diode, about 111 uA, the first cut's 9.3 uA per V-to-I unit

* mid-supply divider
NMP MT ENB VDD VDD pmos_lvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07 ; switch, small next to 15 kOhm
RM1 MT VMID {15k*rscale} ; 16 uW, and 7.95 kOhm at VMID with the switches, tt
RM2 VMID MB {15k*rscale} ; as RM1
CM VMID VSS {100f*cscale} ; holds VMID against kickback
NMN MB EN VSS VSS nmos_lvt nfin=6 l=20n asej=5.508e-15 adej=5.508e-15 psej=7.32e-07 pdej=7.32e-07 ; switch, small next to 15 kOhm

* wire estimate, 0.15 fF a node
C1 ENB VSS {0.15f*wire}
C2 EN VSS {0.15f*wire}
C3 GA VSS {0.15f*wire}
C4 PR VSS {0.15f*wire}
C5 VR VSS {0.15f*wire}
C6 X VSS {0.15f*wire}
C7 RST VSS {0.15f*wire}
C8 DL VSS {0.15f*wire}
C9 SH VSS {0.15f*wire}
C10 SHB VSS {0.15f*wire}
C11 PF VSS {0.15f*wire}
C12 MT VSS {0.15f*wire}
C13 MB VSS {0.15f*wire}
C14 NQ VSS {0.15f*wire}
C15 PQ VSS {0.15f*wire}
C16 PB VSS {0.15f*wire}
C17 VRS1 VSS {0.15f*wire}
C18 VRS2 VSS {0.15f*wire}
.ends bias
