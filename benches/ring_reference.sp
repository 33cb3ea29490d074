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
Vibn IBN ibn_load 0
Vibp ibp_load IBP 0
Nibn ibn_load ibn_load 0 0 nmos_lvt nfin=2 l=100n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; diode load in place of the pump's IBN input
Nibp ibp_load ibp_load vdd vdd pmos_lvt nfin=2 l=100n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; diode load in place of the pump's IBP input

* IRING_TEMPS of benches/ring.py by continuation from 25 C in 5 C steps. An operating point
* computed from scratch at -40 C failed to converge at tt and for several mismatch seeds.
.control
dc temp 25 -40 -5
let temp_c = "temp-sweep"
let iring = i(Vsense)
let ibn = i(Vibn)
let ibp = i(Vibp)
print temp_c[13] iring[13] ibn[13] ibp[13]
print temp_c[0] iring[0] ibn[0] ibp[0]
dc temp 25 125 5
let temp_c = "temp-sweep"
let iring = i(Vsense)
let ibn = i(Vibn)
let ibp = i(Vibp)
print temp_c[20] iring[20] ibn[20] ibp[20]
echo ANALYSIS_DONE
.endc
.end
