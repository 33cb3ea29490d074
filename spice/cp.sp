* Boatswain-clock charge pump
.subckt cp VDD VSS UP UPB DN DNB UP2 DN2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 IBN IBP VCTRL VINT

* bias inputs, 0.5 uA a fin
Nibn0 IBN IBN VSS VSS nmos_lvt nfin=2 l=80n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; 0.5 uA a fin, one trim step, split against mismatch
Nibn1 IBN IBN VSS VSS nmos_lvt nfin=2 l=80n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; one of ten, as Nibn0
Nibn2 IBN IBN VSS VSS nmos_lvt nfin=2 l=80n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; one of ten, as Nibn0
Nibn3 IBN IBN VSS VSS nmos_lvt nfin=2 l=80n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; one of ten, as Nibn0
Nibn4 IBN IBN VSS VSS nmos_lvt nfin=2 l=80n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; one of ten, as Nibn0
Nibn5 IBN IBN VSS VSS nmos_lvt nfin=2 l=80n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; one of ten, as Nibn0
Nibn6 IBN IBN VSS VSS nmos_lvt nfin=2 l=80n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; one of ten, as Nibn0
Nibn7 IBN IBN VSS VSS nmos_lvt nfin=2 l=80n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; one of ten, as Nibn0
Nibn8 IBN IBN VSS VSS nmos_lvt nfin=2 l=80n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; one of ten, as Nibn0
Nibn9 IBN IBN VSS VSS nmos_lvt nfin=2 l=80n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; one of ten, as Nibn0
Nibp0 IBP IBP VDD VDD pmos_lvt nfin=2 l=80n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; 0.5 uA a fin, for the PMOS tail and coarse UP
Nibp1 IBP IBP VDD VDD pmos_lvt nfin=2 l=80n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; one of ten, as Nibp0
Nibp2 IBP IBP VDD VDD pmos_lvt nfin=2 l=80n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; one of ten, as Nibp0
Nibp3 IBP IBP VDD VDD pmos_lvt nfin=2 l=80n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; one of ten, as Nibp0
Nibp4 IBP IBP VDD VDD pmos_lvt nfin=2 l=80n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; one of ten, as Nibp0
Nibp5 IBP IBP VDD VDD pmos_lvt nfin=2 l=80n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; one of ten, as Nibp0
Nibp6 IBP IBP VDD VDD pmos_lvt nfin=2 l=80n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; one of ten, as Nibp0
Nibp7 IBP IBP VDD VDD pmos_lvt nfin=2 l=80n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; one of ten, as Nibp0
Nibp8 IBP IBP VDD VDD pmos_lvt nfin=2 l=80n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; one of ten, as Nibp0
Nibp9 IBP IBP VDD VDD pmos_lvt nfin=2 l=80n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; one of ten, as Nibp0

* trim inputs
Ntrim0p trimb0 TRIM0 VDD VDD pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; static logic input, minimum
Ntrim0n trimb0 TRIM0 VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; static logic input, minimum
Ntrim1p trimb1 TRIM1 VDD VDD pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; static logic input, minimum
Ntrim1n trimb1 TRIM1 VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; static logic input, minimum
Ntrim2p trimb2 TRIM2 VDD VDD pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; static logic input, minimum
Ntrim2n trimb2 TRIM2 VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; static logic input, minimum
Ntrim3p trimb3 TRIM3 VDD VDD pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; static logic input, minimum
Ntrim3n trimb3 TRIM3 VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; static logic input, minimum
Ntrim4p trimb4 TRIM4 VDD VDD pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; static logic input, minimum
Ntrim4n trimb4 TRIM4 VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; static logic input, minimum
Ntrim5p trimb5 TRIM5 VDD VDD pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; static logic input, minimum
Ntrim5n trimb5 TRIM5 VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; static logic input, minimum

* Trim DAC, 0.5 uA (8 + TRIM) out of the UP reference. Each leg is switched at
* its gate, so no switch sits in series with the mirror.
Ndac8 pu IBN VSS VSS nmos_lvt nfin=8 l=80n asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07 ; the 8 of 8 + TRIM
Ndac0 pu dacg0 VSS VSS nmos_lvt nfin=1 l=80n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; TRIM0, 0.5 uA
Ndac1 pu dacg1 VSS VSS nmos_lvt nfin=2 l=80n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; TRIM1, 1 uA
Ndac2 pu dacg2 VSS VSS nmos_lvt nfin=4 l=80n asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07 ; TRIM2, 2 uA
Ndac3 pu dacg3 VSS VSS nmos_lvt nfin=8 l=80n asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07 ; TRIM3, 4 uA
Ndac4 pu dacg4 VSS VSS nmos_lvt nfin=16 l=80n asej=1.469e-14 adej=1.469e-14 psej=1.952e-06 pdej=1.952e-06 ; TRIM4, 8 uA
Ndac5 pu dacg5 VSS VSS nmos_lvt nfin=32 l=80n asej=2.938e-14 adej=2.938e-14 psej=3.904e-06 pdej=3.904e-06 ; TRIM5, 16 uA
Non0 dacg0 trimb0 IBN VDD pmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; passes a gate level only
Non1 dacg1 trimb1 IBN VDD pmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; passes a gate level only
Non2 dacg2 trimb2 IBN VDD pmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; passes a gate level only
Non3 dacg3 trimb3 IBN VDD pmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; passes a gate level only
Non4 dacg4 trimb4 IBN VDD pmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; passes a gate level only
Non5 dacg5 trimb5 IBN VDD pmos_slvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; passes a gate level only
Noff0 dacg0 trimb0 VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; holds an off leg's gate low, minimum
Noff1 dacg1 trimb1 VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; holds an off leg's gate low, minimum
Noff2 dacg2 trimb2 VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; holds an off leg's gate low, minimum
Noff3 dacg3 trimb3 VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; holds an off leg's gate low, minimum
Noff4 dacg4 trimb4 VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; holds an off leg's gate low, minimum
Noff5 dacg5 trimb5 VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; holds an off leg's gate low, minimum

* UP reference, a quarter of the source. The always-on device repeats the
* steering switch drop, so that the reference sees about the source's drain
* voltage at mid supply.
Npu pu_d pu VDD VDD pmos_rvt nfin=16 l=40n asej=1.469e-14 adej=1.469e-14 psej=1.952e-06 pdej=1.952e-06 ; a quarter of 16 x 4 fins
Npurep pu VSS pu_d VDD pmos_slvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07 ; a quarter of the switch

* UP source, 16 devices against mismatch
Nup0 up_x pu VDD VDD pmos_rvt nfin=4 l=40n asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07 ; 2.2 uA a fin at TRIM 63, for headroom at VCTRL 0.55 V
Nup1 up_x pu VDD VDD pmos_rvt nfin=4 l=40n asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07 ; one of 16, as Nup0
Nup2 up_x pu VDD VDD pmos_rvt nfin=4 l=40n asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07 ; one of 16, as Nup0
Nup3 up_x pu VDD VDD pmos_rvt nfin=4 l=40n asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07 ; one of 16, as Nup0
Nup4 up_x pu VDD VDD pmos_rvt nfin=4 l=40n asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07 ; one of 16, as Nup0
Nup5 up_x pu VDD VDD pmos_rvt nfin=4 l=40n asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07 ; one of 16, as Nup0
Nup6 up_x pu VDD VDD pmos_rvt nfin=4 l=40n asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07 ; one of 16, as Nup0
Nup7 up_x pu VDD VDD pmos_rvt nfin=4 l=40n asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07 ; one of 16, as Nup0
Nup8 up_x pu VDD VDD pmos_rvt nfin=4 l=40n asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07 ; one of 16, as Nup0
Nup9 up_x pu VDD VDD pmos_rvt nfin=4 l=40n asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07 ; one of 16, as Nup0
Nup10 up_x pu VDD VDD pmos_rvt nfin=4 l=40n asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07 ; one of 16, as Nup0
Nup11 up_x pu VDD VDD pmos_rvt nfin=4 l=40n asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07 ; one of 16, as Nup0
Nup12 up_x pu VDD VDD pmos_rvt nfin=4 l=40n asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07 ; one of 16, as Nup0
Nup13 up_x pu VDD VDD pmos_rvt nfin=4 l=40n asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07 ; one of 16, as Nup0
Nup14 up_x pu VDD VDD pmos_rvt nfin=4 l=40n asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07 ; one of 16, as Nup0
Nup15 up_x pu VDD VDD pmos_rvt nfin=4 l=40n asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07 ; one of 16, as Nup0

* DN source, gate from the servo
Ndn0 dn_y vbn VSS VSS nmos_lvt nfin=3 l=40n asej=2.754e-15 adej=2.754e-15 psej=3.66e-07 pdej=3.66e-07 ; 142 uA with 0.1 V across at VCTRL 0.15 V
Ndn1 dn_y vbn VSS VSS nmos_lvt nfin=3 l=40n asej=2.754e-15 adej=2.754e-15 psej=3.66e-07 pdej=3.66e-07 ; one of 16, as Ndn0
Ndn2 dn_y vbn VSS VSS nmos_lvt nfin=3 l=40n asej=2.754e-15 adej=2.754e-15 psej=3.66e-07 pdej=3.66e-07 ; one of 16, as Ndn0
Ndn3 dn_y vbn VSS VSS nmos_lvt nfin=3 l=40n asej=2.754e-15 adej=2.754e-15 psej=3.66e-07 pdej=3.66e-07 ; one of 16, as Ndn0
Ndn4 dn_y vbn VSS VSS nmos_lvt nfin=3 l=40n asej=2.754e-15 adej=2.754e-15 psej=3.66e-07 pdej=3.66e-07 ; one of 16, as Ndn0
Ndn5 dn_y vbn VSS VSS nmos_lvt nfin=3 l=40n asej=2.754e-15 adej=2.754e-15 psej=3.66e-07 pdej=3.66e-07 ; one of 16, as Ndn0
Ndn6 dn_y vbn VSS VSS nmos_lvt nfin=3 l=40n asej=2.754e-15 adej=2.754e-15 psej=3.66e-07 pdej=3.66e-07 ; one of 16, as Ndn0
Ndn7 dn_y vbn VSS VSS nmos_lvt nfin=3 l=40n asej=2.754e-15 adej=2.754e-15 psej=3.66e-07 pdej=3.66e-07 ; one of 16, as Ndn0
Ndn8 dn_y vbn VSS VSS nmos_lvt nfin=3 l=40n asej=2.754e-15 adej=2.754e-15 psej=3.66e-07 pdej=3.66e-07 ; one of 16, as Ndn0
Ndn9 dn_y vbn VSS VSS nmos_lvt nfin=3 l=40n asej=2.754e-15 adej=2.754e-15 psej=3.66e-07 pdej=3.66e-07 ; one of 16, as Ndn0
Ndn10 dn_y vbn VSS VSS nmos_lvt nfin=3 l=40n asej=2.754e-15 adej=2.754e-15 psej=3.66e-07 pdej=3.66e-07 ; one of 16, as Ndn0
Ndn11 dn_y vbn VSS VSS nmos_lvt nfin=3 l=40n asej=2.754e-15 adej=2.754e-15 psej=3.66e-07 pdej=3.66e-07 ; one of 16, as Ndn0
Ndn12 dn_y vbn VSS VSS nmos_lvt nfin=3 l=40n asej=2.754e-15 adej=2.754e-15 psej=3.66e-07 pdej=3.66e-07 ; one of 16, as Ndn0
Ndn13 dn_y vbn VSS VSS nmos_lvt nfin=3 l=40n asej=2.754e-15 adej=2.754e-15 psej=3.66e-07 pdej=3.66e-07 ; one of 16, as Ndn0
Ndn14 dn_y vbn VSS VSS nmos_lvt nfin=3 l=40n asej=2.754e-15 adej=2.754e-15 psej=3.66e-07 pdej=3.66e-07 ; one of 16, as Ndn0
Ndn15 dn_y vbn VSS VSS nmos_lvt nfin=3 l=40n asej=2.754e-15 adej=2.754e-15 psej=3.66e-07 pdej=3.66e-07 ; one of 16, as Ndn0

* steering switches, output or idle
Nupo VCTRL UPB up_x VDD pmos_slvt nfin=16 l=20n asej=1.469e-14 adej=1.469e-14 psej=1.952e-06 pdej=1.952e-06 ; 47 mV at 142 uA, VCTRL 0.55 V
Nupi vrep UP up_x VDD pmos_slvt nfin=16 l=20n asej=1.469e-14 adej=1.469e-14 psej=1.952e-06 pdej=1.952e-06 ; as Nupo, so the idle path matches
Ndno VCTRL DN dn_y VSS nmos_slvt nfin=16 l=20n asej=1.469e-14 adej=1.469e-14 psej=1.952e-06 pdej=1.952e-06 ; 51 mV at 142 uA, VCTRL 0.15 V
Ndni vrep DNB dn_y VSS nmos_slvt nfin=16 l=20n asej=1.469e-14 adej=1.469e-14 psej=1.952e-06 pdej=1.952e-06 ; as Ndno, so the idle path matches

* Replica servo. It holds the idle node at VINT by moving the DN gate, so the
* DN current equals the UP current at the control voltage whatever the
* mismatch of the two sources. It follows VINT rather than VCTRL, so that the
* kick of a relock does not wind it up. The servo offset sets most of the
* static phase error with mismatch, so each input is eight devices and each
* mirror device four long ones. The mirrors are 1 um long because their share
* of the offset goes as their gm/Id. Longer ones take the headroom that the DN
* gate needs at TRIM 63 near the bottom of the window.
* NMOS pair for the top of the window. Its output is folded through mirrors
* like the PMOS pair's, so that the DN gate can go below the pair's tail,
* which the strong DN source needs at TRIM 0 near the top of the window.
Nna0 na vrep ntail VSS nmos_lvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of eight, against servo offset
Nna1 na vrep ntail VSS nmos_lvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of eight, against servo offset
Nna2 na vrep ntail VSS nmos_lvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of eight, against servo offset
Nna3 na vrep ntail VSS nmos_lvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of eight, against servo offset
Nna4 na vrep ntail VSS nmos_lvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of eight, against servo offset
Nna5 na vrep ntail VSS nmos_lvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of eight, against servo offset
Nna6 na vrep ntail VSS nmos_lvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of eight, against servo offset
Nna7 na vrep ntail VSS nmos_lvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of eight, against servo offset
Nnb0 nb VINT ntail VSS nmos_lvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of eight, against servo offset
Nnb1 nb VINT ntail VSS nmos_lvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of eight, against servo offset
Nnb2 nb VINT ntail VSS nmos_lvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of eight, against servo offset
Nnb3 nb VINT ntail VSS nmos_lvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of eight, against servo offset
Nnb4 nb VINT ntail VSS nmos_lvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of eight, against servo offset
Nnb5 nb VINT ntail VSS nmos_lvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of eight, against servo offset
Nnb6 nb VINT ntail VSS nmos_lvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of eight, against servo offset
Nnb7 nb VINT ntail VSS nmos_lvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of eight, against servo offset
Nntail ntail IBN VSS VSS nmos_lvt nfin=4 l=80n asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07 ; 2 uA, so that the servo follows a TRIM step of 17 to 63 in about 0.4 us (measured with 160 nm mirrors)
Nnla0 na na VDD VDD pmos_lvt nfin=1 l=1000n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of four 1 um ones, against servo offset
Nnla1 na na VDD VDD pmos_lvt nfin=1 l=1000n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of four 1 um ones, against servo offset
Nnla2 na na VDD VDD pmos_lvt nfin=1 l=1000n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of four 1 um ones, against servo offset
Nnla3 na na VDD VDD pmos_lvt nfin=1 l=1000n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of four 1 um ones, against servo offset
Nnlb0 vbn na VDD VDD pmos_lvt nfin=1 l=1000n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of four 1 um ones, against servo offset
Nnlb1 vbn na VDD VDD pmos_lvt nfin=1 l=1000n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of four 1 um ones, against servo offset
Nnlb2 vbn na VDD VDD pmos_lvt nfin=1 l=1000n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of four 1 um ones, against servo offset
Nnlb3 vbn na VDD VDD pmos_lvt nfin=1 l=1000n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of four 1 um ones, against servo offset
Nnlc0 nb nb VDD VDD pmos_lvt nfin=1 l=1000n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of four 1 um ones, against servo offset
Nnlc1 nb nb VDD VDD pmos_lvt nfin=1 l=1000n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of four 1 um ones, against servo offset
Nnlc2 nb nb VDD VDD pmos_lvt nfin=1 l=1000n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of four 1 um ones, against servo offset
Nnlc3 nb nb VDD VDD pmos_lvt nfin=1 l=1000n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of four 1 um ones, against servo offset
Nnlo0 nz nb VDD VDD pmos_lvt nfin=1 l=1000n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of four 1 um ones, against servo offset
Nnlo1 nz nb VDD VDD pmos_lvt nfin=1 l=1000n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of four 1 um ones, against servo offset
Nnlo2 nz nb VDD VDD pmos_lvt nfin=1 l=1000n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of four 1 um ones, against servo offset
Nnlo3 nz nb VDD VDD pmos_lvt nfin=1 l=1000n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of four 1 um ones, against servo offset
Nnz0 nz nz VSS VSS nmos_slvt nfin=1 l=1000n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of four 1 um ones, against servo offset
Nnz1 nz nz VSS VSS nmos_slvt nfin=1 l=1000n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of four 1 um ones, against servo offset
Nnz2 nz nz VSS VSS nmos_slvt nfin=1 l=1000n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of four 1 um ones, against servo offset
Nnz3 nz nz VSS VSS nmos_slvt nfin=1 l=1000n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of four 1 um ones, against servo offset
Nnzo0 vbn nz VSS VSS nmos_slvt nfin=1 l=1000n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of four 1 um ones, against servo offset
Nnzo1 vbn nz VSS VSS nmos_slvt nfin=1 l=1000n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of four 1 um ones, against servo offset
Nnzo2 vbn nz VSS VSS nmos_slvt nfin=1 l=1000n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of four 1 um ones, against servo offset
Nnzo3 vbn nz VSS VSS nmos_slvt nfin=1 l=1000n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of four 1 um ones, against servo offset

* PMOS pair for the bottom, folded through mirrors to the same output
Npa0 pda vrep ptail VDD pmos_lvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of eight, against servo offset
Npa1 pda vrep ptail VDD pmos_lvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of eight, against servo offset
Npa2 pda vrep ptail VDD pmos_lvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of eight, against servo offset
Npa3 pda vrep ptail VDD pmos_lvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of eight, against servo offset
Npa4 pda vrep ptail VDD pmos_lvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of eight, against servo offset
Npa5 pda vrep ptail VDD pmos_lvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of eight, against servo offset
Npa6 pda vrep ptail VDD pmos_lvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of eight, against servo offset
Npa7 pda vrep ptail VDD pmos_lvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of eight, against servo offset
Npb0 pdb VINT ptail VDD pmos_lvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of eight, against servo offset
Npb1 pdb VINT ptail VDD pmos_lvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of eight, against servo offset
Npb2 pdb VINT ptail VDD pmos_lvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of eight, against servo offset
Npb3 pdb VINT ptail VDD pmos_lvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of eight, against servo offset
Npb4 pdb VINT ptail VDD pmos_lvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of eight, against servo offset
Npb5 pdb VINT ptail VDD pmos_lvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of eight, against servo offset
Npb6 pdb VINT ptail VDD pmos_lvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of eight, against servo offset
Npb7 pdb VINT ptail VDD pmos_lvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of eight, against servo offset
Nptail ptail IBP VDD VDD pmos_lvt nfin=4 l=80n asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07 ; 2 uA, as the NMOS pair's tail
Npda0 pda pda VSS VSS nmos_slvt nfin=1 l=1000n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of four 1 um ones, against servo offset
Npda1 pda pda VSS VSS nmos_slvt nfin=1 l=1000n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of four 1 um ones, against servo offset
Npda2 pda pda VSS VSS nmos_slvt nfin=1 l=1000n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of four 1 um ones, against servo offset
Npda3 pda pda VSS VSS nmos_slvt nfin=1 l=1000n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of four 1 um ones, against servo offset
Npdb0 pdb pdb VSS VSS nmos_slvt nfin=1 l=1000n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of four 1 um ones, against servo offset
Npdb1 pdb pdb VSS VSS nmos_slvt nfin=1 l=1000n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of four 1 um ones, against servo offset
Npdb2 pdb pdb VSS VSS nmos_slvt nfin=1 l=1000n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of four 1 um ones, against servo offset
Npdb3 pdb pdb VSS VSS nmos_slvt nfin=1 l=1000n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of four 1 um ones, against servo offset
Npdao0 vbn pda VSS VSS nmos_slvt nfin=1 l=1000n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of four 1 um ones, against servo offset
Npdao1 vbn pda VSS VSS nmos_slvt nfin=1 l=1000n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of four 1 um ones, against servo offset
Npdao2 vbn pda VSS VSS nmos_slvt nfin=1 l=1000n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of four 1 um ones, against servo offset
Npdao3 vbn pda VSS VSS nmos_slvt nfin=1 l=1000n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of four 1 um ones, against servo offset
Npdbo0 pz pdb VSS VSS nmos_slvt nfin=1 l=1000n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of four 1 um ones, against servo offset
Npdbo1 pz pdb VSS VSS nmos_slvt nfin=1 l=1000n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of four 1 um ones, against servo offset
Npdbo2 pz pdb VSS VSS nmos_slvt nfin=1 l=1000n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of four 1 um ones, against servo offset
Npdbo3 pz pdb VSS VSS nmos_slvt nfin=1 l=1000n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of four 1 um ones, against servo offset
Npz0 pz pz VDD VDD pmos_lvt nfin=1 l=1000n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of four 1 um ones, against servo offset
Npz1 pz pz VDD VDD pmos_lvt nfin=1 l=1000n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of four 1 um ones, against servo offset
Npz2 pz pz VDD VDD pmos_lvt nfin=1 l=1000n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of four 1 um ones, against servo offset
Npz3 pz pz VDD VDD pmos_lvt nfin=1 l=1000n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of four 1 um ones, against servo offset
Npzo0 vbn pz VDD VDD pmos_lvt nfin=1 l=1000n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of four 1 um ones, against servo offset
Npzo1 vbn pz VDD VDD pmos_lvt nfin=1 l=1000n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of four 1 um ones, against servo offset
Npzo2 vbn pz VDD VDD pmos_lvt nfin=1 l=1000n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of four 1 um ones, against servo offset
Npzo3 vbn pz VDD VDD pmos_lvt nfin=1 l=1000n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; one of four 1 um ones, against servo offset

* Servo compensation. The idle node capacitor holds the idle branch through
* the few picoseconds when only one source is steered to VCTRL, and at 4 pF
* it moves only 36 mV in a 1 ns pulse at TRIM 63, which keeps the DN gate
* still. The lag network at the DN gate keeps the servo stable from TRIM 0,
* where it is slowest, to TRIM 63. With 2 uA tails the servo slews the DN gate
* at about 0.35 mV/ns and settles a TRIM step of 17 to 0 at ff_cold without the
* ringing that 0.5 uA tails gave (doc/notes/cp-servo-settling.md, with mirrors
* of 160 nm; not run again with the 1 um ones). The 1 pF on
* the DN gate itself keeps a nanosecond pulse from moving it through Rz.
Crep vrep VSS {4p*cscale}
Rz vbn vbn_z {4k*rscale}
Cbn vbn_z VSS {12p*cscale}
* Without it, the 2 uA tails' current through Rz stepped the DN gate by up to 8 mV
* within a 1 ns DN pulse, and DN read 9 % above UP at TRIM 63 and ff_cold
Cbnhf vbn VSS {1p*cscale}

* coarse pair into VINT, 8 uA
Nup2p up2b UP2 VDD VDD pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; static logic input, minimum
Nup2n up2b UP2 VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; static logic input, minimum
Ndn2p dn2b DN2 VDD VDD pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; static logic input, minimum
Ndn2n dn2b DN2 VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; static logic input, minimum
Ndn2ip dn2i dn2b VDD VDD pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; static logic input, minimum
Ndn2in dn2i dn2b VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; static logic input, minimum
Ncup cup IBP VDD VDD pmos_lvt nfin=16 l=80n asej=1.469e-14 adej=1.469e-14 psej=1.952e-06 pdej=1.952e-06 ; 8 uA
Ncupsw VINT up2b cup VDD pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; series switch, carries 8 uA only
Ncdn cdn IBN VSS VSS nmos_lvt nfin=16 l=80n asej=1.469e-14 adej=1.469e-14 psej=1.952e-06 pdej=1.952e-06 ; 8 uA
Ncdnsw VINT dn2i cdn VSS nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; series switch, carries 8 uA only

* wire loads
Cw1 trimb0 VSS {0.15f*wire}
Cw2 trimb1 VSS {0.15f*wire}
Cw3 trimb2 VSS {0.15f*wire}
Cw4 trimb3 VSS {0.15f*wire}
Cw5 trimb4 VSS {0.15f*wire}
Cw6 dacg0 VSS {0.15f*wire}
Cw7 dacg1 VSS {0.15f*wire}
Cw8 dacg2 VSS {0.15f*wire}
Cw9 dacg3 VSS {0.15f*wire}
Cw10 dacg4 VSS {0.15f*wire}
Cw11 pu_d VSS {0.15f*wire}
Cw12 pu VSS {0.15f*wire}
Cw13 up_x VSS {0.15f*wire}
Cw14 dn_y VSS {0.15f*wire}
Cw15 vbn VSS {0.15f*wire}
Cw16 vrep VSS {0.15f*wire}
Cw17 na VSS {0.15f*wire}
Cw18 ntail VSS {0.15f*wire}
Cw19 pda VSS {0.15f*wire}
Cw20 pdb VSS {0.15f*wire}
Cw21 ptail VSS {0.15f*wire}
Cw22 pz VSS {0.15f*wire}
Cw23 up2b VSS {0.15f*wire}
Cw24 dn2b VSS {0.15f*wire}
Cw25 dn2i VSS {0.15f*wire}
Cw26 cup VSS {0.15f*wire}
Cw27 cdn VSS {0.15f*wire}
Cw28 vbn_z VSS {0.15f*wire}
Cw29 trimb5 VSS {0.15f*wire}
Cw30 dacg5 VSS {0.15f*wire}
Cw31 nb VSS {0.15f*wire}
Cw32 nz VSS {0.15f*wire}
.ends cp
