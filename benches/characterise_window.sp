Window detector thresholds: the VCTRL window detector alone, enabled, VCTRL swept over the supply
* Fields between @ signs are filled in by benches/characterise.py.
.include @header@
.include @netlist@
@wire@

Vdd vdd 0 @vdd@
Ven en_drv 0 @vdd@
Ren en_drv en 1k
Vct vctrl_src 0 0
Rct vctrl_src vctrl 100
Xvwin vdd 0 vctrl en vhi vlo vwin
Cw_vhi vhi 0 {0.5f*wire}
Cw_vlo vlo 0 {0.5f*wire}

.control
set wr_singlescale
set wr_vecnames
dc Vct 0 @sweep_stop@ 0.001
wrdata window.txt v(vhi) v(vlo)
echo ANALYSIS_DONE
.endc
.end
