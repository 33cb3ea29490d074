Phase-noise bench: the ring held at one point of its cycle
* Bias, V-to-I and ring with the three stage nodes held where the cycle has them (sixteen
* points of one cycle, each a run of benches/noise.py); noise of the current into each held
* node, and of the ring's frequency through VSP and VSN.
.include @header@
.include @netlist@
@wire@

Vbias vdd_bias 0 @vdd@
Vv2i vdd_v2i 0 @vdd@
Vring vdd_ring 0 @vdd@
Xbias vdd_bias 0 BIAS_EN IBN IBP IRING VMID bias
Xv2i vdd_v2i 0 VCTRL IRING VSP VSN v2i
Vsp VSP_RING VSP 0
Vsn VSN_RING VSN 0
Xring vdd_ring 0 VSP_RING VSN_RING BAND0 BAND1 BAND2 BAND3 RING ring
* the pump's reference diodes on IBN and IBP
Nibn IBN IBN 0 0 nmos_lvt nfin=2 l=100n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; diode load in place of the pump's IBN input
Nibp IBP IBP vdd_bias vdd_bias pmos_lvt nfin=2 l=100n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; diode load in place of the pump's IBP input
Ven en_drive 0 @vdd@
Ren en_drive BIAS_EN 1k
* the noise input: VCTRL at the locked level
Vctl vctrl_drive 0 dc @vctrl@ ac 1
Rctrl vctrl_drive VCTRL 1k
Cctrl VCTRL 0 50f
Vband0 BAND0 0 @band0@
Vband1 BAND1 0 @band1@
Vband2 BAND2 0 @band2@
Vband3 BAND3 0 @band3@

* the stage nodes held, and the current into each as a voltage
Vhold0 RING 0 @node0@
Bsense0 sense0 0 V = i(Vhold0)
Vhold1 xring.n1 0 @node1@
Bsense1 sense1 0 V = i(Vhold1)
Vhold2 xring.n2 0 @node2@
Bsense2 sense2 0 V = i(Vhold2)
* the ring's frequency moved by VSP and VSN, at the sensitivities of the reference run (Hz/V)
Bfm fm 0 V = @k_sp@*v(VSP_RING) + @k_sn@*v(VSN_RING)

* wires between blocks
Cw_bias_en BIAS_EN 0 {0.5f*wire}
Cw_ibn IBN 0 {0.5f*wire}
Cw_ibp IBP 0 {0.5f*wire}
Cw_iring IRING 0 {0.5f*wire}
Cw_vmid VMID 0 {0.5f*wire}
Cw_vctrl VCTRL 0 {0.5f*wire}
Cw_vsp VSP 0 {0.5f*wire}
Cw_vsn VSN 0 {0.5f*wire}

.options rshunt=@shunt@
.control
set wr_singlescale
set wr_vecnames
noise v(sense0) Vctl dec 10 1k 2g 1
setplot noise1
wrdata sense0.txt all
noise v(sense1) Vctl dec 10 1k 2g 1
setplot noise3
wrdata sense1.txt all
noise v(sense2) Vctl dec 10 1k 2g 1
setplot noise5
wrdata sense2.txt all
noise v(fm) Vctl dec 10 1k 2g 1
setplot noise7
wrdata fm.txt all
* the gain from VCTRL to the frequency, against the tuning curve's Kvco
ac dec 1 10k 100k
wrdata gain.txt v(fm)
echo ANALYSIS_DONE
.endc
.end
