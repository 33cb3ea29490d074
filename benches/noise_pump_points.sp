Phase-noise bench: the pump's operating points
* Bias and pump with UP and DN low; the coarse currents into VINT, the servo's idle levels and
* UP's current at the trim code, for benches/noise.py.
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
Vup up_drv 0 @updn@
Rup up_drv up 1k
Vupb upb_drv 0 @updn_bar@
Rupb upb_drv upb 1k
Vdn dn_drv 0 @updn@
Rdn dn_drv dn 1k
Vdnb dnb_drv 0 @updn_bar@
Rdnb dnb_drv dnb 1k
Xcp vddc 0 up upb dn dnb up2 dn2 trim0 trim1 trim2 trim3 trim4 trim5 ibn ibp vctrl vint cp
* VCTRL and VINT held at the locked level
Vct vctrl 0 @vctrl@
Vint vint 0 dc @vctrl@ ac 0
Cwibn ibn 0 {0.5f*wire}
Cwibp ibp 0 {0.5f*wire}
Cwiring iring 0 {0.5f*wire}
Cwvmid VMID 0 {0.5f*wire}

.options rshunt=1e10
.control
op
echo IDLE $&i(Vint) $&i(Vct) $&v(xcp.vbn) $&v(xcp.vrep)
alter Vup2 dc = @vdd@
op
echo UP2 $&i(Vint)
alter Vup2 dc = 0
alter Vdn2 dc = @vdd@
op
echo DN2 $&i(Vint)
alter Vdn2 dc = 0
alter Vup dc = @vdd@
alter Vupb dc = 0
op
echo UPOUT $&i(Vct)
echo ANALYSIS_DONE
.endc
.end
