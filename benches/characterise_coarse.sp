Coarse pair characterisation: VINT swept with UP2 on, with DN2 on and with both off
* Fields between @ signs are filled in by benches/characterise.py. The bias and the pump run
* with UP and DN idle.
.include @header@
.include @netlist@
@wire@

Vdd vdd 0 @vdd@

* logic inputs through 1 kOhm, TRIM at 17
Vbiasen biasen_drv 0 @vdd@
Rbiasen biasen_drv biasen 1k
Vupb upb_drv 0 @vdd@
Rupb upb_drv upb 1k
Vup up_drv 0 0
Rup up_drv up 1k
Vdnb dnb_drv 0 @vdd@
Rdnb dnb_drv dnb 1k
Vdn dn_drv 0 0
Rdn dn_drv dn 1k
Vup2 up2_drv 0 0
Rup2 up2_drv up2 1k
Vdn2 dn2_drv 0 0
Rdn2 dn2_drv dn2 1k
Vtrim0 trim0_drv 0 @vdd@
Rtrim0 trim0_drv trim0 1k
Vtrim1 trim1_drv 0 0
Rtrim1 trim1_drv trim1 1k
Vtrim2 trim2_drv 0 0
Rtrim2 trim2_drv trim2 1k
Vtrim3 trim3_drv 0 0
Rtrim3 trim3_drv trim3 1k
Vtrim4 trim4_drv 0 @vdd@
Rtrim4 trim4_drv trim4 1k
Vtrim5 trim5_drv 0 0
Rtrim5 trim5_drv trim5 1k

* VCTRL at mid supply
Vct vctrl_src 0 @vctrl@
Rct vctrl_src vctrl 100
Vint vint_src 0 0
Rint vint_src vint 100

Xbias vdd 0 biasen ibn ibp iring VMID bias
Niring iring iring 0 0 nmos_lvt nfin=24 l=60n asej=2.203e-14 adej=2.203e-14 psej=2.928e-06 pdej=2.928e-06 ; as the V-to-I converter's IRING diode
Xcp vdd 0 up upb dn dnb up2 dn2 trim0 trim1 trim2 trim3 trim4 trim5 ibn ibp vctrl vint cp

.options rshunt=@rshunt@
.control
set wr_singlescale
set wr_vecnames
alter Vup2 dc = @vdd@
dc Vint 0 @sweep_stop@ @sweep_step@
wrdata coarse_up.txt i(Vint)
alter Vup2 dc = 0
alter Vdn2 dc = @vdd@
dc Vint 0 @sweep_stop@ @sweep_step@
wrdata coarse_dn.txt i(Vint)
alter Vdn2 dc = 0
dc Vint 0 @sweep_stop@ @sweep_step@
wrdata coarse_off.txt i(Vint)
echo ANALYSIS_DONE
.endc
.end
