Boatswain-clock loop bench, transistor run: the whole PLL on transistors, from a locked start
* benches/loop.py fills in each value marked @...@ and runs the deck in its run folder

* corner models, parameters and blocks
@corner@

* supply and reference, whose edges move late by the phase step
Vdd VDD 0 {vdd}
Vref refsrc 0 pwl(@ref_points@)
Rref refsrc REF 1k

* control codes from the model's cold start, as the logic would hold them
Vband0 band0_drv 0 {@band0@*vdd}
Rband0 band0_drv BAND0 1k
Vband1 band1_drv 0 {@band1@*vdd}
Rband1 band1_drv BAND1 1k
Vband2 band2_drv 0 {@band2@*vdd}
Rband2 band2_drv BAND2 1k
Vband3 band3_drv 0 {@band3@*vdd}
Rband3 band3_drv BAND3 1k
Vtrim0 trim0_drv 0 {@trim0@*vdd}
Rtrim0 trim0_drv TRIM0 1k
Vtrim1 trim1_drv 0 {@trim1@*vdd}
Rtrim1 trim1_drv TRIM1 1k
Vtrim2 trim2_drv 0 {@trim2@*vdd}
Rtrim2 trim2_drv TRIM2 1k
Vtrim3 trim3_drv 0 {@trim3@*vdd}
Rtrim3 trim3_drv TRIM3 1k
Vtrim4 trim4_drv 0 {@trim4@*vdd}
Rtrim4 trim4_drv TRIM4 1k
Vtrim5 trim5_drv 0 {@trim5@*vdd}
Rtrim5 trim5_drv TRIM5 1k
Vp0 p0_drv 0 {@p0@*vdd}
Rp0 p0_drv P0 1k
Vp1 p1_drv 0 {@p1@*vdd}
Rp1 p1_drv P1 1k
Vp2 p2_drv 0 {@p2@*vdd}
Rp2 p2_drv P2 1k
Vp3 p3_drv 0 {@p3@*vdd}
Rp3 p3_drv P3 1k
Vup2 up2_drv 0 0
Rup2 up2_drv UP2 1k
Vdn2 dn2_drv 0 0
Rdn2 dn2_drv DN2 1k
Vpreset preset_drv 0 0
Rpreset preset_drv PRESET 1k
Vbias_en bias_en_drv 0 {vdd}
Rbias_en bias_en_drv BIAS_EN 1k

* hand-off: divider restarted and detector enabled ahead of the aligned reference edge
Vdivrst divrst_drv 0 pwl(0 {vdd} @release@ {vdd} @release_end@ 0)
Rdivrst divrst_drv DIV_RST 1k
Vpfden pfden_drv 0 pwl(0 0 @release@ 0 @release_end@ {vdd})
Rpfden pfden_drv PFD_EN 1k

* the PLL
Xpll VDD 0 REF CLKOUT BAND0 BAND1 BAND2 BAND3 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ P0 P1 P2 P3 UP2 DN2 PFD_EN PRESET DIV_RST BIAS_EN CLK8 PHOK VHI VLO pll

* the system's clock tree, outside the IP, so not scaled by cscale
Cload CLKOUT 0 20f
Cclk8 CLK8 0 {0.5f*wire}
Cphok PHOK 0 {0.5f*wire}

.option klu rshunt=@shunt@
* locked start: loop filter from the model, ring started from a known state
.ic v(xpll.vctrl)=@vctrl@ v(xpll.vint)=@vint@ v(xpll.ring)=0 v(xpll.xring.n1)={vdd} v(xpll.xring.n2)=0

.control
set wr_singlescale
set wr_vecnames
save @probes@ v(PHOK)
tran 1p @t_stop@ 0 @max_step@
wrdata transistor.dat @probes@
echo ANALYSIS_DONE
.endc
.end
