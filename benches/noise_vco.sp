Phase-noise bench, VCO in transient: @name@
* Bias, V-to-I, ring and buffer, started from an operating point with the ring held set. The
* band scan, the tuning curve, the reference run and the kick runs of benches/noise.py fill in
* the fields between @ signs.
.include @header@
.include @netlist@
@wire@

Vbias vdd_bias 0 @vdd@
Vv2i vdd_v2i 0 @vdd@
Vring vdd_ring 0 @vdd@
Vvcobuf vdd_vcobuf 0 @vdd@
Vloads vdd_loads 0 @vdd@

Xbias vdd_bias 0 BIAS_EN IBN IBP IRING VMID bias
Xv2i vdd_v2i 0 VCTRL IRING VSP VSN v2i
* the sources that join the V-to-I to the ring carry the sensitivity steps
Vsp VSP_RING VSP @vsp_step@
Vsn VSN_RING VSN @vsn_step@
Xring vdd_ring 0 VSP_RING VSN_RING BAND0 BAND1 BAND2 BAND3 RING ring
Xvcobuf vdd_vcobuf 0 RING OUTA OUTB OUTC vcobuf
Xoutbuf vdd_loads 0 OUTC CLKOUT outbuf
* the system's clock tree, outside the IP, so not scaled by cscale
Cclkout CLKOUT 0 20f
Cw_clkout CLKOUT 0 {2f*wire}
* divider and prescaler inputs as their gate capacitance
Couta OUTA 0 1f
Coutb OUTB 0 1f
* the pump's reference diodes on IBN and IBP
Nibn IBN IBN 0 0 nmos_lvt nfin=2 l=100n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; diode load in place of the pump's IBN input
Nibp IBP IBP vdd_loads vdd_loads pmos_lvt nfin=2 l=100n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; diode load in place of the pump's IBP input
Ven en_drive 0 @vdd@
Ren en_drive BIAS_EN 1k

* band bits
Vband0 band0_drive 0 @band0@
Rband0 band0_drive BAND0 1k
Vband1 band1_drive 0 @band1@
Rband1 band1_drive BAND1 1k
Vband2 band2_drive 0 @band2@
Rband2 band2_drive BAND2 1k
Vband3 band3_drive 0 @band3@
Rband3 band3_drive BAND3 1k

* VCTRL from its source, or from VMID as PRESET holds it during the band search: the field
* names the node that Rctrl joins to VCTRL
Vctrl vctrl_drive 0 @vctrl@
Rctrl @control_from@ VCTRL 1k
Cctrl VCTRL 0 50f

* charge kicks on the three stage nodes, each a short trapezoid of current
Ikick0 0 RING @kick0@
Ikick1 0 xring.n1 @kick1@
Ikick2 0 xring.n2 @kick2@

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

* the ring starts in a set state
.ic v(RING)=0 v(xring.n1)=@vdd@ v(xring.n2)=0
* The off banks' hold nodes leave the operating point at ff_cold without a solution at 1 TOhm, and
* 100 GOhm moves VSP and VSN by under 0.1 mV there (doc/notes/noise-bench.md).
.options method=@method@ rshunt=1e11
.control
set wr_singlescale
set wr_vecnames
tran 1p @t_stop@ 0 @max_step@
wrdata @name@.txt @vectors@
echo ANALYSIS_DONE
.endc
.end
