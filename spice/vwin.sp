* vwin: VCTRL window detector, flags near the upper and the lower edge of the control window
.subckt vwin VDD VSS VCTRL EN VHI VLO

* enable
Nenp ENB EN VDD VDD pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; static logic input, minimum
Nenn ENB EN VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; static logic input, minimum

* Thresholds at 2/7 and 5/7 of the supply, 0.2 V and 0.5 V at 0.7 V, from a
* 2:3:2 ladder of one resistor value, so the ratio holds over the passive spread
Nladp LT ENB VDD VDD pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; switch, a few kOhm against the ladder's 1 MOhm
RL1 LT VREFH {300k*rscale} ; 2 of 7, and 1.05 MOhm in all draws 0.67 uA at tt, a fifth of the detector
RL2 VREFH VREFL {450k*rscale} ; 3 of 7, the window between the taps
RL3 VREFL VSS {300k*rscale} ; 2 of 7 below VREFL
CREFH VREFH VSS {20f*cscale} ; holds the tap within 6 mV through a 0.35 V kick of VCTRL (112 mV without), 4.3 ns on 214 kOhm
CREFL VREFL VSS {20f*cscale} ; as CREFH

* Tail bias, about 0.5 uA from the supply through a resistor into a diode
Nbiasp BT ENB VDD VDD pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; switch, small beside the resistor
RB BT NB {800k*rscale}
Nbiasd NB NB VSS VSS nmos_lvt nfin=2 l=100n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; diode, long for a steady mirror
Nbiasoff NB ENB VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; holds the tails off while disabled
Npbias PB NB VSS VSS nmos_lvt nfin=2 l=100n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; mirror into the PMOS diode, 1:1
Npbiasd PB PB VDD VDD pmos_lvt nfin=2 l=100n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; PMOS diode for the low comparator's tail
Npbiasoff PB EN VDD VDD pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; holds the PMOS tail off while disabled

* Upper comparator, NMOS pair at 0.5 V: H rises when VCTRL is above VREFH
Nhtail HS NB VSS VSS nmos_lvt nfin=2 l=100n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; tail, mirrors the bias 1:1
Nhin HA VCTRL HS VSS nmos_lvt nfin=4 l=60n asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07 ; input pair, wide and long against offset
Nhref H VREFH HS VSS nmos_lvt nfin=4 l=60n asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07 ; input pair, wide and long against offset
Nhloadd HA HA VDD VDD pmos_lvt nfin=2 l=100n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; mirror load, long for matching
Nhload H HA VDD VDD pmos_lvt nfin=2 l=100n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; mirror load, long for matching

* Lower comparator, PMOS pair at 0.2 V: L falls when VCTRL is below VREFL
Nltail LS PB VDD VDD pmos_lvt nfin=2 l=100n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; tail, mirrors the bias 1:1
Nlin LA VCTRL LS VDD pmos_lvt nfin=4 l=60n asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07 ; input pair, wide and long against offset
Nlref L VREFL LS VDD pmos_lvt nfin=4 l=60n asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07 ; input pair, wide and long against offset
Nlloadd LA LA VSS VSS nmos_lvt nfin=2 l=100n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; mirror load, long for matching
Nlload L LA VSS VSS nmos_lvt nfin=2 l=100n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; mirror load, long for matching

* Second stages, each matched to its mirror diode and loaded by half the tail
* current, so they trip where the pair is balanced whatever the corner. The
* pair's own output swings only to about its tail node on one side.
Nhgain HG H VDD VDD pmos_lvt nfin=2 l=100n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; matches the load diode, half the tail current
Nhsink HG NB VSS VSS nmos_lvt nfin=1 l=100n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; half the bias, the diode's share at balance
Nlgain LG L VSS VSS nmos_lvt nfin=2 l=100n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; matches the load diode, half the tail current
Nlsource LG PB VDD VDD pmos_lvt nfin=1 l=100n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; half the bias, the diode's share at balance

* Internal nodes parked at a rail while disabled, for a defined operating point
Nhaoff HA EN VDD VDD pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; park, minimum
Nhoff H EN VDD VDD pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; park, minimum
Nhgoff HG ENB VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; park, minimum
Nlaoff LA ENB VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; park, minimum
Nloff L ENB VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; park, minimum
Nlgoff LG ENB VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; park, minimum

* Outputs gated by EN: VHI = not HG and EN, VLO = LG and EN
Nhnorp1 HN ENB VDD VDD pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; series pair, twice the minimum
Nhnorp2 VHI HG HN VDD pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; series pair, twice the minimum
Nhnorn1 VHI HG VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; gate, minimum
Nhnorn2 VHI ENB VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; gate, minimum
Nlnandp1 LB LG VDD VDD pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; gate, minimum
Nlnandp2 LB EN VDD VDD pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; gate, minimum
Nlnandn1 LB LG LN VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; gate, minimum
Nlnandn2 LN EN VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; gate, minimum
Nloutp VLO LB VDD VDD pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; drives the wire to the logic
Nloutn VLO LB VSS VSS nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; drives the wire to the logic

* wire loads
Cw1 ENB VSS {0.15f*wire}
Cw2 LT VSS {0.15f*wire}
Cw3 BT VSS {0.15f*wire}
Cw4 NB VSS {0.15f*wire}
Cw5 PB VSS {0.15f*wire}
Cw6 HS VSS {0.15f*wire}
Cw7 HA VSS {0.15f*wire}
Cw8 H VSS {0.15f*wire}
Cw9 LS VSS {0.15f*wire}
Cw10 LA VSS {0.15f*wire}
Cw11 L VSS {0.15f*wire}
Cw12 HG VSS {0.15f*wire}
Cw13 HN VSS {0.15f*wire}
Cw14 LG VSS {0.15f*wire}
Cw15 LB VSS {0.15f*wire}
Cw16 LN VSS {0.15f*wire}
Cw17 VREFH VSS {0.15f*wire}
Cw18 VREFL VSS {0.15f*wire}
.ends vwin
