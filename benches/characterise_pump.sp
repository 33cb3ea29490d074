Pump and detector characterisation: @title@
* Fields between @ signs are filled in by benches/characterise.py. The pump curves step VCTRL
* through the grid, and the detector run holds it at mid grid.
.include @header@
.include @netlist@
@wire@

Vddb vddb 0 @vdd@
Vddp vddp 0 @vdd@
Vddc vddc 0 @vdd@

* reference and divider clocks, DIV offset from REF by each cycle's phase offset
Vref refsrc 0 @ref@
Rref refsrc ref 1k
Vdiv divsrc 0 @div@
Rdiv divsrc div 1k

* logic inputs through 1 kOhm
* PFD_EN low at the operating point leaves the detector in its one static state
Ven en_drv 0 pwl(0 0 0.1n 0 1.2500e-10 @vdd@)
Ren en_drv en 1k
Vbiasen biasen_drv 0 @vdd@
Rbiasen biasen_drv biasen 1k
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

* 100 Ohm in each control source stops the step collapsing at ff_cold
Vct vctrl_src 0 @vctrl@
Rct vctrl_src vctrl 100
Vint vint_src 0 @vint@
Rint vint_src vint 100

Xbias vddb 0 biasen ibn ibp iring VMID bias
* the V-to-I converter's reference diode on IRING
Niring iring iring 0 0 nmos_lvt nfin=24 l=60n asej=2.203e-14 adej=2.203e-14 psej=2.928e-06 pdej=2.928e-06 ; as the V-to-I converter's IRING diode
Xpfd vddp 0 ref div en up upb dn dnb phok pfd
Xcp vddc 0 up upb dn dnb up2 dn2 trim0 trim1 trim2 trim3 trim4 trim5 ibn ibp vctrl vint cp

* top-level wire loads and the logic input on PHOK
Cwref ref 0 {2f*wire}
Cwdiv div 0 {0.5f*wire}
Cwup up 0 {0.5f*wire}
Cwupb upb 0 {0.5f*wire}
Cwdn dn 0 {0.5f*wire}
Cwdnb dnb 0 {0.5f*wire}
Cwibn ibn 0 {0.5f*wire}
Cwibp ibp 0 {0.5f*wire}
Cwiring iring 0 {0.5f*wire}
Cwvmid VMID 0 {0.5f*wire}
Cwvctrl vctrl 0 {0.5f*wire}
Cwvint vint 0 {0.5f*wire}
Cwen en 0 {0.5f*wire}
Cwbiasen biasen 0 {0.5f*wire}
Cphok phok 0 1.5f

* A shunt of 1 GOhm on every node lets the operating point converge at -40 C,
* where the off-state conductance of the stacked devices is too small for it.
* The solver field is klu, or empty for ngspice's own sparse solver.
.options rshunt=1e9 method=gear @solver@
.control
set wr_singlescale
set wr_vecnames
tran 2p @t_stop@ 0 @max_step@
wrdata pump.txt i(Vct) v(up) v(upb) v(dn) v(dnb) v(phok)
echo ANALYSIS_DONE
.endc
.end
