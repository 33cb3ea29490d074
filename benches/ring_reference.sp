Ring reference over temperature: bias with the V-to-I converter as the load on IRING
* Fields between @ signs are filled in by benches/ring.py.
.include @header@
.include @netlist@
@wire@

Vsupply vdd 0 @vdd@
Ven BIAS_EN 0 @vdd@
Vctrl VCTRL 0 @vctrl@
Xbias vdd 0 BIAS_EN IBN IBP IRING VMID bias
Vsense IRING iring_load 0
Xv2i vdd 0 VCTRL iring_load VSP VSN v2i
* the pump's reference diodes on IBN and IBP
Nibn IBN IBN 0 0 nmos_lvt nfin=2 l=100n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; diode load in place of the pump's IBN input
Nibp IBP IBP vdd vdd pmos_lvt nfin=2 l=100n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; diode load in place of the pump's IBP input

* an operating point at each temperature of IRING_TEMPS in benches/ring.py
.control
set temp = -40
op
print i(Vsense)
set temp = 25
op
print i(Vsense)
set temp = 125
op
print i(Vsense)
echo ANALYSIS_DONE
.endc
.end
