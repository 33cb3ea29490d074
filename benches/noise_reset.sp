Phase-noise bench: the reset overlap of UP and DN
* Detector and pump with REF and DIV aligned, in cycles of 1.2 ns, since the reset depends on
* the edges and not on the period; the overlap is read in the last cycle.
.include @header@
.include @netlist@
@wire@

Vddb vddb 0 @vdd@
Vddc vddc 0 @vdd@
Xbias vddb 0 biasen ibn ibp iring VMID bias
Niring iring iring 0 0 nmos_lvt nfin=24 l=60n asej=2.203e-14 adej=2.203e-14 psej=2.928e-06 pdej=2.928e-06 ; as the V-to-I converter's IRING diode

* logic inputs through 1 kOhm: the trim code, the coarse pair off, the bias on
Vtrim0 trim0_drv 0 @trim0@
Rtrim0 trim0_drv trim0 1k
Vtrim1 trim1_drv 0 @trim1@
Rtrim1 trim1_drv trim1 1k
Vtrim2 trim2_drv 0 @trim2@
Rtrim2 trim2_drv trim2 1k
Vtrim3 trim3_drv 0 @trim3@
Rtrim3 trim3_drv trim3 1k
Vtrim4 trim4_drv 0 @trim4@
Rtrim4 trim4_drv trim4 1k
Vtrim5 trim5_drv 0 @trim5@
Rtrim5 trim5_drv trim5 1k
Vup2 up2_drv 0 0
Rup2 up2_drv up2 1k
Vdn2 dn2_drv 0 0
Rdn2 dn2_drv dn2 1k
Vbiasen biasen_drv 0 @vdd@
Rbiasen biasen_drv biasen 1k
Xcp vddc 0 up upb dn dnb up2 dn2 trim0 trim1 trim2 trim3 trim4 trim5 ibn ibp vctrl vint cp
* VCTRL and VINT held at the locked level
Vct vctrl 0 @vctrl@
Vint vint 0 dc @vctrl@ ac 0
Cwibn ibn 0 {0.5f*wire}
Cwibp ibp 0 {0.5f*wire}
Cwiring iring 0 {0.5f*wire}
Cwvmid VMID 0 {0.5f*wire}

* detector, with REF and DIV from the same clock
Vddp vddp 0 @vdd@
Vref refsrc 0 @clock@
Rref refsrc ref 1k
Vdiv divsrc 0 @clock@
Rdiv divsrc div 1k
* PFD_EN low at the operating point leaves the detector in its one static state
Ven en_drv 0 pwl(0 0 0.1n 0 1.2500e-10 @vdd@)
Ren en_drv en 1k
Xpfd vddp 0 ref div en up upb dn dnb phok pfd
Cwup up 0 {0.5f*wire}
Cwupb upb 0 {0.5f*wire}
Cwdn dn 0 {0.5f*wire}
Cwdnb dnb 0 {0.5f*wire}
Cwref ref 0 {2f*wire}
Cwdiv div 0 {0.5f*wire}
Cphok phok 0 1.5f

.options rshunt=1e9 method=gear
.control
set wr_singlescale
set wr_vecnames
tran 1p @t_stop@ 0 @max_step@
wrdata reset.txt v(up) v(upb) v(dn) v(dnb)
echo ANALYSIS_DONE
.endc
.end
