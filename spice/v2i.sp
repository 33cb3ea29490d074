* control voltage to starving-gate bias for the ring
.subckt v2i VDD VSS VCTRL IRING VSP VSN

* ring reference
NRI IRING IRING VSS VSS nmos_lvt nfin=4 l=40n
NRM UP IRING VSS VSS nmos_lvt nfin=12 l=40n

* upper half of the control range
NCN UP VCTRL SN VSS nmos_lvt nfin=2 l=40n
RN SN VSS {46k*rscale}
NUP UP UP VDD VDD pmos_slvt nfin=8 l=40n
NUM VSN UP VDD VDD pmos_slvt nfin=8 l=40n

* lower half, subtracted
NCP DN VCTRL SP VDD pmos_lvt nfin=2 l=40n
RP VDD SP {46k*rscale}
NDN DN DN VSS VSS nmos_slvt nfin=8 l=40n
NDM VSN DN VSS VSS nmos_slvt nfin=8 l=40n

* starving gate drivers
NND VSN VSN VSS VSS nmos_lvt nfin=3 l=40n
NNG VSP VSN VSS VSS nmos_lvt nfin=3 l=40n
NPD VSP VSP VDD VDD pmos_lvt nfin=4 l=40n

C1 UP VSS {0.15f*wire}
C2 SN VSS {0.15f*wire}
C3 DN VSS {0.15f*wire}
C4 SP VSS {0.15f*wire}
.ends v2i
