* Boatswain-clock loop filter
.subckt lpf VDD VSS VCTRL VINT PRESET VMID

* second-order filter
R1 VCTRL VINT {12k*rscale}
C1 VINT VSS {6p*cscale}
C2 VCTRL VSS {0.2p*cscale}

* preset input, both polarities for the gates
Npresetp presetb PRESET VDD VDD pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npresetn presetb PRESET VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npresetip preseti presetb VDD VDD pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07
Npresetin preseti presetb VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07

* Preset gates. At mid supply both devices of a gate are barely on, so the
* low-threshold devices are used: about 1 kOhm on C1 at ss_hot, small beside
* the 10 kOhm of VMID. Off, each device sees at least 0.15 V of reverse gate
* bias inside the control window, so the leakage stays below 2 nA.
Nintn VINT preseti VMID VSS nmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
Nintp VINT presetb VMID VDD pmos_slvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07
Nctrln VCTRL preseti VMID VSS nmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07
Nctrlp VCTRL presetb VMID VDD pmos_slvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07

* wire loads
Cw1 presetb VSS {0.15f*wire}
Cw2 preseti VSS {0.15f*wire}
.ends lpf
