* control voltage to starving-gate bias for the ring
.subckt v2i VDD VSS VCTRL IRING VSP VSN

* ring reference
NRI IRING IRING VSS VSS nmos_lvt nfin=24 l=60n asej=2.203e-14 adej=2.203e-14 psej=2.928e-06 pdej=2.928e-06 ; IRING diode, 60 nm for a lower gm/Id
NRM UP IRING VSS VSS nmos_lvt nfin=72 l=60n asej=6.61e-14 adej=6.61e-14 psej=8.784e-06 pdej=8.784e-06 ; 3x IRING, the ring current at mid control

* upper half of the control range
NCN UP VCTRL SN VSS nmos_lvt nfin=24 l=40n asej=2.203e-14 adej=2.203e-14 psej=2.928e-06 pdej=2.928e-06 ; adds current above about 0.2 V
RN SN VSS {3.83k*rscale} ; sets the upper half's gain
NUP UP UP VDD VDD pmos_slvt nfin=96 l=40n asej=8.813e-14 adej=8.813e-14 psej=1.171e-05 pdej=1.171e-05 ; slvt for headroom
NUM VSN UP VDD VDD pmos_slvt nfin=96 l=40n asej=8.813e-14 adej=8.813e-14 psej=1.171e-05 pdej=1.171e-05 ; copies the added current onto VSN

* lower half, subtracted
NCP DN VCTRL SP VDD pmos_lvt nfin=24 l=40n asej=2.203e-14 adej=2.203e-14 psej=2.928e-06 pdej=2.928e-06 ; removes current below about 0.5 V
RP VDD SP {3.83k*rscale} ; sets the lower half's gain
NDN DN DN VSS VSS nmos_slvt nfin=96 l=40n asej=8.813e-14 adej=8.813e-14 psej=1.171e-05 pdej=1.171e-05 ; slvt for headroom
NDM VSN DN VSS VSS nmos_slvt nfin=96 l=40n asej=8.813e-14 adej=8.813e-14 psej=1.171e-05 pdej=1.171e-05 ; copies the removed current off VSN

* starving gate drivers
NND VSN VSN VSS VSS nmos_lvt nfin=36 l=40n asej=3.305e-14 adej=3.305e-14 psej=4.392e-06 pdej=4.392e-06 ; VSN diode, three quarters of NNS, so that the ring sees little of its noise
NNG VSP VSN VSS VSS nmos_lvt nfin=36 l=40n asej=3.305e-14 adej=3.305e-14 psej=4.392e-06 pdej=4.392e-06 ; copies VSN's current for VSP
NPD VSP VSP VDD VDD pmos_lvt nfin=48 l=40n asej=4.406e-14 adej=4.406e-14 psej=5.856e-06 pdej=5.856e-06 ; VSP diode, three quarters of NPS, so that the ring sees little of its noise

* wire estimate, 0.15 fF a node
C1 UP VSS {0.15f*wire}
C2 SN VSS {0.15f*wire}
C3 DN VSS {0.15f*wire}
C4 SP VSS {0.15f*wire}
.ends v2i
