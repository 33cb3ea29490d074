* Behavioural loop filter: the passive network with ideal preset switches
.subckt lpf_beh VDD VSS VCTRL VINT PRESET VMID
.model lpf_sw sw vt=0.35 vh=0.05 ron=500 roff=1e12
R1 VCTRL VINT {12k*rscale}
C1 VINT VSS {6p*cscale}
C2 VCTRL VSS {0.2p*cscale}
S1 VCTRL VMID PRESET VSS lpf_sw
S2 VINT VMID PRESET VSS lpf_sw
.ends lpf_beh
