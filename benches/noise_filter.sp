Phase-noise bench: the loop filter
* Open-loop noise voltage on VCTRL from the filter, and its impedance there. An inductor to a
* source sets the operating point and is open at every frequency of the sweep.
.include @header@
.include @netlist@
@wire@

Vdd vdd 0 @vdd@
* PRESET is low, so VMID reaches the filter only through the off preset gates
Vmid VMID 0 @vmid@
Vpreset preset_drv 0 0
Rpreset preset_drv preset 1k
Xlpf vdd 0 vctrl vint preset VMID lpf
Vset vset 0 dc @vctrl@ ac 0
Lset vset vctrl 1e6
* the impedance's test current
Iac 0 vctrl dc 0 ac 1
Cw_vctrl vctrl 0 {0.5f*wire}
Cw_vint vint 0 {0.5f*wire}

.options rshunt=1e10
.control
set wr_singlescale
set wr_vecnames
ac dec 10 1k 2g
let zr = real(v(vctrl))
let zi = imag(v(vctrl))
wrdata impedance.txt zr zi
noise v(vctrl) Vset dec 10 1k 2g 1
setplot noise1
wrdata filter.txt all
echo ANALYSIS_DONE
.endc
.end
