Small-signal characterisation: loop filter, VMID and the ring's gate load at mid control
* Fields between @ signs are filled in by benches/characterise.py.
.include @header@
.include @netlist@
@wire@

Vdd VDD 0 @vdd@

* logic inputs through 1 kOhm, with the bias on, the pump idle at TRIM 0 and the filter out
* of preset
Vbiasen biasen_drv 0 @vdd@
Rbiasen biasen_drv BIAS_EN 1k
Vpreset preset_drv 0 0
Rpreset preset_drv PRESET 1k
Vupb upb_drv 0 @vdd@
Rupb upb_drv UPB 1k
Vup up_drv 0 0
Rup up_drv UP 1k
Vdnb dnb_drv 0 @vdd@
Rdnb dnb_drv DNB 1k
Vdn dn_drv 0 0
Rdn dn_drv DN 1k
Vtrim trim_drv 0 0
Rtrim trim_drv TRIM 1k
Vcoarse coarse_drv 0 0
Rcoarse coarse_drv COARSE 1k

Xbias VDD 0 BIAS_EN IBN IBP IRING VMID bias
Xcp VDD 0 UP UPB DN DNB COARSE COARSE TRIM TRIM TRIM TRIM TRIM TRIM IBN IBP VCTRL VINT cp
Xlpf VDD 0 VCTRL VINT PRESET VMID lpf
Xv2i VDD 0 VCTRL IRING VSP VSN v2i
* the ring joins the V-to-I converter through sources that carry the gate test signal
Vsp VSP_RING VSP dc 0 ac 0
Vsn VSN_RING VSN dc 0 ac 0
Xring VDD 0 VSP_RING VSN_RING 0 0 0 0 RING ring
Cw_ring RING 0 {0.5f*wire}
* VCTRL held at mid supply, the filter's test signal
Vctl VCTRL 0 dc @vctrl@ ac 1

* wires between blocks
Cw_ibn IBN 0 {0.5f*wire}
Cw_ibp IBP 0 {0.5f*wire}
Cw_iring IRING 0 {0.5f*wire}
Cw_vmid VMID 0 {0.5f*wire}
Cw_vctrl VCTRL 0 {0.5f*wire}
Cw_vint VINT 0 {0.5f*wire}
Cw_vsp VSP 0 {0.5f*wire}
Cw_vsn VSN 0 {0.5f*wire}
Cw_up UP 0 {0.5f*wire}
Cw_upb UPB 0 {0.5f*wire}
Cw_dn DN 0 {0.5f*wire}
Cw_dnb DNB 0 {0.5f*wire}
Cw_preset PRESET 0 {0.5f*wire}
Cw_bias_en BIAS_EN 0 {0.5f*wire}

.options rshunt=@rshunt@
.control
set wr_singlescale
set wr_vecnames
op
echo VMID_AT_OP $&v(VMID)

* admittance at VCTRL
ac dec 10 10k 10g
let yr = real(-i(Vctl))
let yi = imag(-i(Vctl))
wrdata filter.txt yr yi

* gate load on VSP
alter Vctl ac = 0
alter Vsp ac = 1
ac dec 10 10k 10g
let ir = real(i(Vsp))
let ii = imag(i(Vsp))
let vr = real(v(VSP_RING))
let vi = imag(v(VSP_RING))
wrdata gate_sp.txt ir ii vr vi

* gate load on VSN
alter Vsp ac = 0
alter Vsn ac = 1
ac dec 10 10k 10g
let ir = real(i(Vsn))
let ii = imag(i(Vsn))
let vr = real(v(VSN_RING))
let vi = imag(v(VSN_RING))
wrdata gate_sn.txt ir ii vr vi
echo ANALYSIS_DONE
.endc
.end
