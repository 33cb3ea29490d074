Ring bench: bias, V-to-I, ring and output buffer over a group of bands and the control range
* Fields between @ signs are filled in by benches/ring.py.
.include @header@
.include @netlist@
@wire@
.include @spice@/divider.sp

* supplies, from zero because the run starts without an operating point
Vbias vdd_bias 0 pwl(0 0 5e-11 @vdd@)
Vv2i vdd_v2i 0 pwl(0 0 5e-11 @vdd@)
Vring vdd_ring 0 pwl(0 0 5e-11 @vdd@)
Vvcobuf vdd_vcobuf 0 pwl(0 0 5e-11 @vdd@)
Vloads vdd_loads 0 pwl(0 0 5e-11 @vdd@)

* blocks under test
Xbias vdd_bias 0 BIAS_EN IBN IBP IRING VMID bias
Xv2i vdd_v2i 0 VCTRL IRING VSP VSN v2i
Xring vdd_ring 0 VSP VSN BAND0 BAND1 BAND2 BAND3 RING ring
Xvcobuf vdd_vcobuf 0 RING OUTA OUTB OUTC vcobuf

* next stages
Xdivider vdd_loads 0 OUTA P0 P1 P2 P3 DIV_RST DIV divider
Xprescaler vdd_loads 0 OUTB CLK8 prescaler
Xoutbuf vdd_loads 0 OUTC CLKOUT outbuf
* the system's clock tree, outside the IP, so not scaled by cscale
Cclkout CLKOUT 0 20f
Cw_clkout CLKOUT 0 {2f*wire}
Cdiv DIV 0 0.3f
Cclk8 CLK8 0 0.3f

* the pump's reference diodes on IBN and IBP, the load that the bias drives in the loop
Nibn IBN IBN 0 0 nmos_lvt nfin=2 l=100n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; diode load in place of the pump's IBN input
Nibp IBP IBP vdd_loads vdd_loads pmos_lvt nfin=2 l=100n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; diode load in place of the pump's IBP input

* logic inputs through 1 kOhm, the divider at N = 20 and out of reset at 3 ns
Ven en_drive 0 pwl(0 0 2e-09 0 2.025e-09 @vdd@)
Ren en_drive BIAS_EN 1k
Vp0 p0_drive 0 0
Vp1 p1_drive 0 0
Vp2 p2_drive 0 pwl(0 0 5e-11 @vdd@)
Vp3 p3_drive 0 0
Vrst rst_drive 0 pwl(0 0 5e-11 @vdd@ 3e-09 @vdd@ 3.025e-09 0)
Rp0 p0_drive P0 1k
Rp1 p1_drive P1 1k
Rp2 p2_drive P2 1k
Rp3 p3_drive P3 1k
Rrst rst_drive DIV_RST 1k

* band bits, each stepped as the schedule moves from band to band
Vband0 band0_drive 0 @band0@
Rband0 band0_drive BAND0 1k
Vband1 band1_drive 0 @band1@
Rband1 band1_drive BAND1 1k
Vband2 band2_drive 0 @band2@
Rband2 band2_drive BAND2 1k
Vband3 band3_drive 0 @band3@
Rband3 band3_drive BAND3 1k

* control voltage, stepped through its levels in every band
* An ideal step on the V-to-I gates stalled ngspice at tt and ff_cold, so the control voltage
* comes through a small RC like the loop filter's output.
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
Cw_div DIV 0 {0.5f*wire}
Cw_clk8 CLK8 0 {0.5f*wire}
Cw_p0 P0 0 {0.5f*wire}
Cw_p1 P1 0 {0.5f*wire}
Cw_p2 P2 0 {0.5f*wire}
Cw_p3 P3 0 {0.5f*wire}
Cw_div_rst DIV_RST 0 {0.5f*wire}

* The operating point of the whole deck does not converge reliably (divider and ring), so the
* run starts from zero supplies with the ring in a set state and the divider in reset.
.ic v(RING)=0 v(xring.n1)=@vdd@ v(xring.n2)=0

.options method=@method@
.control
set wr_singlescale
set wr_vecnames
tran 1p @t_stop@ 0 @max_step@ uic
wrdata @folder@/ring.txt v(CLKOUT) v(VSP) v(VSN) i(Vbias) i(Vv2i) i(Vring) i(Vvcobuf) i(Vloads)
echo ANALYSIS_DONE
.endc
.end
