* Boatswain-clock loop filter
.subckt lpf VDD VSS VCTRL VINT PRESET VMID

* second-order filter
R1 VCTRL VINT {12k*rscale} ; bandwidth, Icp R of 0.6 V crosses at about 12 MHz with 2.5 GHz/V at N = 20
C1 VINT VSS {6p*cscale} ; zero at 2.2 MHz, a factor sqrt(31) below the crossover where C1/C2 = 30 peaks the phase
C2 VCTRL VSS {0.2p*cscale} ; C1/30, pole at 68 MHz for 69.6 degrees at best, and smooths each pump pulse against the spur

* preset input, both polarities for the gates
Npresetp presetb PRESET VDD VDD pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; static logic input, minimum
Npresetn presetb PRESET VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; static logic input, minimum
Npresetip preseti presetb VDD VDD pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; drives four gates once a preset, minimum
Npresetin preseti presetb VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; drives four gates once a preset, minimum

* Preset gates. At mid supply both devices of a gate are barely on, so the
* super-low-threshold devices are used: about 1.2 kOhm on C1 at ss_hot, small beside
* the 9.67 kOhm that VMID presents there. Off, each device sees only
* 0.15 V of reverse gate bias at the window edges, so at 125 C the VINT gate leaks
* up to 4.4 nA and the VCTRL gate 1.1 nA (ff_cold models, vdd - 0.15 V). The pump cancels
* that with about 0.4 ps of static phase error at TRIM 17.
Nintn VINT preseti VMID VSS nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07 ; with Nintp about 1.2 kOhm at mid supply, ss_hot
Nintp VINT presetb VMID VDD pmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07 ; with Nintn about 1.2 kOhm at mid supply, ss_hot
Nctrln VCTRL preseti VMID VSS nmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; C2 is a thirtieth of C1
Nctrlp VCTRL presetb VMID VDD pmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; C2 is a thirtieth of C1

* wire loads
Cw1 presetb VSS {0.15f*wire}
Cw2 preseti VSS {0.15f*wire}
.ends lpf
