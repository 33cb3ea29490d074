Ring band step in lock: band @band_from@ to @band_to@ at @t_step@ s, VCTRL @vctrl@ V, beside a copy that keeps its band
* Fields between @ signs are filled in by benches/ring_step.py.
.include @header@
.include @netlist@
@wire@

* supply, from zero because the run starts without an operating point
Vsupply vdd 0 pwl(0 0 5e-11 @vdd@)
Ven en_drive 0 pwl(0 0 2e-09 0 2.025e-09 @vdd@)
Vctrl VCTRL 0 @vctrl@

* Two copies of bias, V-to-I, ring and buffer in one run share every time step, so the
* difference of their edges is the band step's alone.
Xbias_k vdd 0 EN_K IBN_K IBP_K IRING_K VMID_K bias
Xv2i_k vdd 0 VCTRL IRING_K VSP_K VSN_K v2i
Xring_k vdd 0 VSP_K VSN_K BAND0_K BAND1_K BAND2_K BAND3_K RING_K ring
Xvcobuf_k vdd 0 RING_K OUTA_K OUTB_K OUTC_K vcobuf
Xoutbuf_k vdd 0 OUTC_K CLKOUT_K outbuf
Xbias_s vdd 0 EN_S IBN_S IBP_S IRING_S VMID_S bias
Xv2i_s vdd 0 VCTRL IRING_S VSP_S VSN_S v2i
Xring_s vdd 0 VSP_S VSN_S BAND0_S BAND1_S BAND2_S BAND3_S RING_S ring
Xvcobuf_s vdd 0 RING_S OUTA_S OUTB_S OUTC_S vcobuf
Xoutbuf_s vdd 0 OUTC_S CLKOUT_S outbuf

* loads of each copy as in benches/ring_band.sp
Cclkout_k CLKOUT_K 0 20f
Cw_clkout_k CLKOUT_K 0 {2f*wire}
Couta_k OUTA_K 0 1f
Coutb_k OUTB_K 0 1f
Cclkout_s CLKOUT_S 0 20f
Cw_clkout_s CLKOUT_S 0 {2f*wire}
Couta_s OUTA_S 0 1f
Coutb_s OUTB_S 0 1f
Nibn_k IBN_K IBN_K 0 0 nmos_lvt nfin=2 l=100n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; diode load in place of the pump's IBN input
Nibp_k IBP_K IBP_K vdd vdd pmos_lvt nfin=2 l=100n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; diode load in place of the pump's IBP input
Nibn_s IBN_S IBN_S 0 0 nmos_lvt nfin=2 l=100n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; diode load in place of the pump's IBN input
Nibp_s IBP_S IBP_S vdd vdd pmos_lvt nfin=2 l=100n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; diode load in place of the pump's IBP input

* enables and band bits through 1 kOhm, the kept copy's bits held
Ren_k en_drive EN_K 1k
Ren_s en_drive EN_S 1k
Vband0_k band0_k 0 pwl(0 0 5e-11 @band0_from@)
Vband1_k band1_k 0 pwl(0 0 5e-11 @band1_from@)
Vband2_k band2_k 0 pwl(0 0 5e-11 @band2_from@)
Vband3_k band3_k 0 pwl(0 0 5e-11 @band3_from@)
Vband0_s band0_s 0 @band0_step@
Vband1_s band1_s 0 @band1_step@
Vband2_s band2_s 0 @band2_step@
Vband3_s band3_s 0 @band3_step@
Rband0_k band0_k BAND0_K 1k
Rband1_k band1_k BAND1_K 1k
Rband2_k band2_k BAND2_K 1k
Rband3_k band3_k BAND3_K 1k
Rband0_s band0_s BAND0_S 1k
Rband1_s band1_s BAND1_S 1k
Rband2_s band2_s BAND2_S 1k
Rband3_s band3_s BAND3_S 1k

* wires between blocks
Cw_en_k EN_K 0 {0.5f*wire}
Cw_iring_k IRING_K 0 {0.5f*wire}
Cw_vsp_k VSP_K 0 {0.5f*wire}
Cw_vsn_k VSN_K 0 {0.5f*wire}
Cw_band0_k BAND0_K 0 {0.5f*wire}
Cw_band1_k BAND1_K 0 {0.5f*wire}
Cw_band2_k BAND2_K 0 {0.5f*wire}
Cw_band3_k BAND3_K 0 {0.5f*wire}
Cw_ring_k RING_K 0 {0.5f*wire}
Cw_en_s EN_S 0 {0.5f*wire}
Cw_iring_s IRING_S 0 {0.5f*wire}
Cw_vsp_s VSP_S 0 {0.5f*wire}
Cw_vsn_s VSN_S 0 {0.5f*wire}
Cw_band0_s BAND0_S 0 {0.5f*wire}
Cw_band1_s BAND1_S 0 {0.5f*wire}
Cw_band2_s BAND2_S 0 {0.5f*wire}
Cw_band3_s BAND3_S 0 {0.5f*wire}
Cw_ring_s RING_S 0 {0.5f*wire}

* both rings start in the same set state
.ic v(RING_K)=0 v(xring_k.n1)=@vdd@ v(xring_k.n2)=0 v(RING_S)=0 v(xring_s.n1)=@vdd@ v(xring_s.n2)=0

.options method=@method@
.control
set wr_singlescale
set wr_vecnames
tran 1p @t_stop@ 0 @max_step@ uic
wrdata @folder@/step.txt v(RING_K) v(RING_S) v(xring_s.x1.b0) v(xring_s.x1.b1) v(xring_s.x1.b2) v(xring_s.x1.b3)
echo ANALYSIS_DONE
.endc
.end
