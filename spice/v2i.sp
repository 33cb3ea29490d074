* control voltage to starving-gate bias for the ring
.subckt v2i VDD VSS VCTRL IRING VSP VSN

* ring reference
NRI IRING IRING VSS VSS nmos_lvt nfin=4 l=40n asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07 ; IRING diode
NRM UP IRING VSS VSS nmos_lvt nfin=12 l=40n asej=1.102e-14 adej=1.102e-14 psej=1.464e-06 pdej=1.464e-06 ; 3x IRING, the ring current at mid control

* upper half of the control range
NCN UP VCTRL SN VSS nmos_lvt nfin=2 l=40n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; adds current above about 0.2 V
RN SN VSS {46k*rscale} ; sets the upper half's gain
NUP UP UP VDD VDD pmos_slvt nfin=8 l=40n asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07 ; slvt for headroom
NUM VSN UP VDD VDD pmos_slvt nfin=8 l=40n asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07 ; copies the added current onto VSN

* lower half, subtracted
NCP DN VCTRL SP VDD pmos_lvt nfin=2 l=40n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; removes current below about 0.5 V
RP VDD SP {46k*rscale} ; sets the lower half's gain
NDN DN DN VSS VSS nmos_slvt nfin=8 l=40n asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07 ; slvt for headroom
NDM VSN DN VSS VSS nmos_slvt nfin=8 l=40n asej=7.344e-15 adej=7.344e-15 psej=9.76e-07 pdej=9.76e-07 ; copies the removed current off VSN

* starving gate drivers
NND VSN VSN VSS VSS nmos_lvt nfin=3 l=40n asej=2.754e-15 adej=2.754e-15 psej=3.66e-07 pdej=3.66e-07 ; VSN diode, a sixteenth of NNS
NNG VSP VSN VSS VSS nmos_lvt nfin=3 l=40n asej=2.754e-15 adej=2.754e-15 psej=3.66e-07 pdej=3.66e-07 ; copies VSN's current for VSP
NPD VSP VSP VDD VDD pmos_lvt nfin=4 l=40n asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07 ; VSP diode, a sixteenth of NPS

* wire estimate, 0.15 fF a node
C1 UP VSS {0.15f*wire}
C2 SN VSS {0.15f*wire}
C3 DN VSS {0.15f*wire}
C4 SP VSS {0.15f*wire}
.ends v2i
