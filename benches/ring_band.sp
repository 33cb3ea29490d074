Ring at one band: band @band@, VCTRL @vctrl@ V, supply @supply@ V
* Fields between @ signs are filled in by benches/ring.py (supply pushing) and
* benches/ring_drift.py.
.include @header@
.include @netlist@
@wire@

* supplies, from zero because the run starts without an operating point
Vbias vdd_bias 0 pwl(0 0 5e-11 @supply@)
Vv2i vdd_v2i 0 pwl(0 0 5e-11 @supply@)
Vring vdd_ring 0 pwl(0 0 5e-11 @supply@)
Vvcobuf vdd_vcobuf 0 pwl(0 0 5e-11 @supply@)
Vloads vdd_loads 0 pwl(0 0 5e-11 @supply@)

* blocks under test
Xbias vdd_bias 0 BIAS_EN IBN IBP IRING VMID bias
Xv2i vdd_v2i 0 VCTRL IRING VSP VSN v2i
Xring vdd_ring 0 VSP VSN BAND0 BAND1 BAND2 BAND3 RING ring
Xvcobuf vdd_vcobuf 0 RING OUTA OUTB OUTC vcobuf
Xoutbuf vdd_loads 0 OUTC CLKOUT outbuf
* the system's clock tree, outside the IP, so not scaled by cscale
Cclkout CLKOUT 0 20f
Cw_clkout CLKOUT 0 {2f*wire}
* divider and prescaler inputs as their gate capacitance
Couta OUTA 0 1f
Coutb OUTB 0 1f

* the pump's reference diodes on IBN and IBP, the load that the bias drives in the loop
Nibn IBN IBN 0 0 nmos_lvt nfin=2 l=100n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; diode load in place of the pump's IBN input
Nibp IBP IBP vdd_loads vdd_loads pmos_lvt nfin=2 l=100n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; diode load in place of the pump's IBP input

* enable, control and band bits
Ven en_drive 0 pwl(0 0 2e-09 0 2.025e-09 @supply@)
Ren en_drive BIAS_EN 1k
Vctrl VCTRL 0 @vctrl@
Vband0 band0_drive 0 pwl(0 0 5e-11 @band0@)
Rband0 band0_drive BAND0 1k
Vband1 band1_drive 0 pwl(0 0 5e-11 @band1@)
Rband1 band1_drive BAND1 1k
Vband2 band2_drive 0 pwl(0 0 5e-11 @band2@)
Rband2 band2_drive BAND2 1k
Vband3 band3_drive 0 pwl(0 0 5e-11 @band3@)
Rband3 band3_drive BAND3 1k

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
.ic v(RING)=0 v(xring.n1)=@supply@ v(xring.n2)=0

.options method=@method@
.control
set wr_singlescale
set wr_vecnames
tran 1p @t_stop@ 0 @max_step@ uic
wrdata @folder@/@name@.txt v(CLKOUT)
echo ANALYSIS_DONE
.endc
.end
