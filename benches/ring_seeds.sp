Ring range and band overlap under threshold mismatch, every band at both ends of the control window
* Fields between @ signs are filled in by benches/ring_seeds.py.
.include @header@
.include @netlist@
@wire@

* supplies and enable held from the operating point on
Vdd vdd 0 @vdd@
Ven en_drive 0 @vdd@
Ren en_drive BIAS_EN 1k

* oscillator path as the analog top wires it
Xbias vdd 0 BIAS_EN IBN IBP IRING VMID bias
Xv2i vdd 0 VCTRL IRING VSP VSN v2i
Xring vdd 0 VSP VSN BAND0 BAND1 BAND2 BAND3 RING ring
Xvcobuf vdd 0 RING OUTA OUTB OUTC vcobuf
Xoutbuf vdd 0 OUTC CLKOUT outbuf
* the system's clock tree, outside the IP, so not scaled by cscale
Cclkout CLKOUT 0 20f
Cw_clkout CLKOUT 0 {2f*wire}

* divider and prescaler inputs as their gate capacitance
* A scratch run at tt with the full TSPC divider and prescaler gave every band's frequency at both
* control levels within about 0.03 % of these loads, at three times the run time.
Couta OUTA 0 1f
Coutb OUTB 0 1f

* the pump's reference diodes on IBN and IBP, the load that the bias drives in the loop
Nibn IBN IBN 0 0 nmos_lvt nfin=2 l=100n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; diode load in place of the pump's IBN input
Nibp IBP IBP vdd vdd pmos_lvt nfin=2 l=100n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; diode load in place of the pump's IBP input

* band bits
Vband0 band0_drive 0 @band0@
Rband0 band0_drive BAND0 1k
Vband1 band1_drive 0 @band1@
Rband1 band1_drive BAND1 1k
Vband2 band2_drive 0 @band2@
Rband2 band2_drive BAND2 1k
Vband3 band3_drive 0 @band3@
Rband3 band3_drive BAND3 1k

* control voltage
Vctrl vctrl_drive 0 @vctrl@
Rctrl vctrl_drive VCTRL 1k
Cctrl VCTRL 0 50f

* wires between blocks
Cw_bias_en BIAS_EN 0 {0.5f*wire}
Cw_ibn IBN 0 {0.5f*wire}
Cw_ibp IBP 0 {0.5f*wire}
Cw_iring IRING 0 {0.5f*wire}
Cw_vmid VMID 0 {0.5f*wire}
Cw_vctrl VCTRL 0 {0.5f*wire}
Cw_vsp VSP 0 {0.5f*wire}
Cw_vsn VSN 0 {0.5f*wire}
Cw_band0 BAND0 0 {0.5f*wire}
Cw_band1 BAND1 0 {0.5f*wire}
Cw_band2 BAND2 0 {0.5f*wire}
Cw_band3 BAND3 0 {0.5f*wire}
Cw_ring RING 0 {0.5f*wire}
Cw_outa OUTA 0 {0.5f*wire}
Cw_outb OUTB 0 {0.5f*wire}
Cw_outc OUTC 0 {0.5f*wire}

* The operating point leaves the ring balanced at its mid point, so a short current pulse into
* RING starts it.
Ikick 0 RING pulse(0 50u 10p 10p 10p 30p)

.options method=@method@
.control
set wr_singlescale
set wr_vecnames
tran 1p @t_stop@ 0 @max_step@
wrdata @folder@/ring_seeds.txt v(CLKOUT)
echo ANALYSIS_DONE
.endc
.end
