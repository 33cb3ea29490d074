* Boatswain-clock loop filter
.subckt lpf VDD VSS VCTRL VINT PRESET VMID

* second-order filter
R1 VCTRL VINT {12k*rscale}
C1 VINT VSS {6p*cscale}
C2 VCTRL VSS {0.2p*cscale}

* preset input, both polarities for the gates
Npresetp presetb PRESET VDD VDD pmos_lvt nfin=1 l=20n
Npresetn presetb PRESET VSS VSS nmos_lvt nfin=1 l=20n
Npresetip preseti presetb VDD VDD pmos_lvt nfin=1 l=20n
Npresetin preseti presetb VSS VSS nmos_lvt nfin=1 l=20n

* Preset gates. At mid supply both devices of a gate are barely on, so the
* low-threshold devices are used: about 1 kOhm on C1 at ss_hot, small beside
* the 10 kOhm of VMID. Off, each device sees at least 0.15 V of reverse gate
* bias inside the control window, so the leakage stays below 2 nA.
Nintn VINT preseti VMID VSS nmos_slvt nfin=8 l=20n
Nintp VINT presetb VMID VDD pmos_slvt nfin=8 l=20n
Nctrln VCTRL preseti VMID VSS nmos_slvt nfin=2 l=20n
Nctrlp VCTRL presetb VMID VDD pmos_slvt nfin=2 l=20n

* wire loads
Cw1 presetb VSS {0.15f*wire}
Cw2 preseti VSS {0.15f*wire}
.ends lpf
