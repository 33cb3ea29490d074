Phase-noise bench: the pump's noise during the reset overlap
* UP and DN both steered to VCTRL, as in the overlap; the servo's DN gate and idle node held
* where the idle pump leaves them, as their capacitors hold them through a pulse.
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
* the servo's nodes, from the operating-point run
Vpinbn xcp.vbn 0 @vbn@
Vpinrep xcp.vrep 0 @vrep@
Bsense sense 0 V = i(Vct)

.options rshunt=1e10
.control
set wr_singlescale
set wr_vecnames
noise v(sense) Vint dec 10 1k 2g 1
setplot noise1
wrdata pump.txt all
echo ANALYSIS_DONE
.endc
.end
