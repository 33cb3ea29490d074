Ring characterisation: frequency at CLKOUT against VCTRL, bands @bands@
* Fields between @ signs are filled in by benches/characterise.py. A run that starts from the
* operating point has steady supplies and enable, and a run from zero supplies ramps them and
* skips the operating point (uic).
.include @header@
.include @netlist@
@wire@

* supplies
* The loads' supply rises after the operating point, because at -40 C the operating point of
* their TSPC nets fails unless every node carries a shunt of 100 GOhm or less, and such a shunt
* on the ring reference's 13 MOhm filter node runs the ring 0.2% to 0.4% fast.
Vbias vdd_bias 0 @rail@
Vv2i vdd_v2i 0 @rail@
Vring vdd_ring 0 @rail@
Vvcobuf vdd_vcobuf 0 @rail@
Vloads vdd_loads 0 pwl(0.000000e+00 0 5.000000e-11 @vdd@)

* blocks under test
Xbias vdd_bias 0 BIAS_EN IBN IBP IRING VMID bias
Xv2i vdd_v2i 0 VCTRL IRING VSP VSN v2i
Xring vdd_ring 0 VSP VSN BAND0 BAND1 BAND2 BAND3 RING ring
Xvcobuf vdd_vcobuf 0 RING OUTA OUTB OUTC vcobuf

* next stages, with only the first cell of the divider chain on OUTA
Xdiv0 vdd_loads 0 OUTA 0 0 0 CK1 MOD0 div23
Cw_ck1 CK1 0 {0.15f*wire}
Cw_mod0 MOD0 0 {0.15f*wire}
Xprescaler vdd_loads 0 OUTB CLK8 prescaler
Xoutbuf vdd_loads 0 OUTC CLKOUT outbuf
* the system's clock tree, outside the IP, so not scaled by cscale
Cclkout CLKOUT 0 20f
Cw_clkout CLKOUT 0 {2f*wire}
Cclk8 CLK8 0 0.3f

* the pump's reference diodes on IBN and IBP
Nibn IBN IBN 0 0 nmos_lvt nfin=2 l=100n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; diode load in place of the pump's IBN input
Nibp IBP IBP vdd_bias vdd_bias pmos_lvt nfin=2 l=100n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; diode load in place of the pump's IBP input

* logic inputs through 1 kOhm, the band bits stepped from band to band
Ven en_drive 0 @enable@
Ren en_drive BIAS_EN 1k
Vband0 band0_drive 0 @band0@
Rband0 band0_drive BAND0 1k
Vband1 band1_drive 0 @band1@
Rband1 band1_drive BAND1 1k
Vband2 band2_drive 0 @band2@
Rband2 band2_drive BAND2 1k
Vband3 band3_drive 0 @band3@
Rband3 band3_drive BAND3 1k

* control voltage through a small RC, like the loop filter's output, which in every band dwells
* at 0 V, ramps to vdd, dwells there and ramps back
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
Cw_clk8 CLK8 0 {0.5f*wire}

* The operating point holds the ring in a set state, so it starts at once and the bias starts
* settled, which saves the 50 ns start-up of a run from zero supplies.
.ic v(RING)=0 v(xring.n1)=@vdd@ v(xring.n2)=0
.options method=@method@ rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
tran 1p @t_stop@ 0 @max_step@ @uic@
wrdata ring.txt v(CLKOUT) v(VCTRL) v(VSN) v(RING) v(OUTA)
echo ANALYSIS_DONE
.endc
.end
