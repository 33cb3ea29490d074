Boatswain-clock loop bench, settling run: every block but the ring and dividers on transistors
* benches/loop.py fills in each value marked @...@ and runs the deck in its run folder

* corner models, parameters and blocks
@corner@
.include @ring_curve@

* ring in phase
* Two integrators count ring cycles at the frequency that ring_curve gives for the logic's band and
* VSN: the ring's own phase, which never stops, and the divider's count, which DIV_RST holds at
* `hold`. CLK8 is a square wave of the phase over eight cycles, and DIV one of the count over
* `ratio` cycles that stays low until the count first wraps. Each edge sits where its integrator,
* less the divider's delay times the frequency, crosses a whole count, with an edge of `edge` ring
* cycles, so the step is not tied to the ring period.
.subckt ring_phase VDD FREQ DIV_RST DIV CLK8 ratio=20 hold=6.5 delay=70p edge=0.1
* edges of `edge` ring cycles from 10 to 90 %, which span ln 9 / (2 pi) = 0.3497 periods of the sine
.param vth={vdd/2} kdiv={0.3497*ratio/edge} kclk8={0.3497*8/edge}
* A brace expression in a B source goes in unbracketed, so -{ratio-2} would read -ratio-2: the gate's
* count is a parameter of its own.
.param open={ratio-2}
Cphase phase 0 1p
Bphase 0 phase I = 1e-3*v(FREQ)
Brst rst 0 V = u2((v(DIV_RST) - {vth/2})/{vth})
Ccount count 0 1p
Bcount 0 count I = 1e-3*v(FREQ)*(1 - v(rst)) + 0.02*({hold} - v(count))*v(rst)
Bdiv DIV 0 V = {vdd}*u2(v(count) - {delay*1e9}*v(FREQ) - {open})
+ *(0.5 + 0.5*tanh({kdiv}*sin(2*pi*(v(count) - {delay*1e9}*v(FREQ))/{ratio})))
Bclk8 CLK8 0 V = {vdd}*(0.5 - 0.5*tanh({kclk8}*sin(2*pi*(v(phase) - {delay*1e9}*v(FREQ))/8)))
* DIV's own load is a few fF, too little charge for the truncation-error control, which would then
* step across the edge. A 1 pF capacitor on its source makes it shorten the step there, so the PFD
* sees the edge in place. CLK8 goes to the logic alone, which needs its edges to a step only, so it
* has none and costs no extra steps (doc/notes/loop-phase-ring.md).
Cedge_div DIV 0 1p
.ends

* supply, reference and reset
Vdd VDD 0 {vdd}
Vref refsrc 0 pulse(0 {vdd} @ref_offset@ @ref_edge@ @ref_edge@ @ref_high@ @ref_period@)
Rref refsrc REF 1k
Cw_ref REF 0 {2f*wire}
Vrst rst 0 pwl(0 0 45n 0 45.02n {vdd})

* loop blocks on transistors
Xbias VDD 0 BIAS_EN IBN IBP IRING VMID bias
Xpfd VDD 0 REF DIV PFD_EN UP UPB DN DNB PHOK pfd
Xcp VDD 0 UP UPB DN DNB UP2 DN2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 IBN IBP VCTRL VINT cp
Xlpf VDD 0 VCTRL VINT PRESET VMID lpf
Xv2i VDD 0 VCTRL IRING VSP VSN v2i
Xvwin VDD 0 VCTRL PFD_EN VHI VLO vwin

* ring
Xcurve VSN BAND0 BAND1 BAND2 BAND3 FREQ ring_curve
Xring VDD FREQ DIV_RST DIV_drv CLK8_drv ring_phase ratio=@ratio@ hold=@restart_count@
+ delay=@div_delay@
Rdiv DIV_drv DIV 1k
Rclk8 CLK8_drv CLK8 1k

* loads: the ring's gates on the V2I outputs, the wires and the logic's inputs
Cring_vsp VSP 0 @ring_load@
Cring_vsn VSN 0 @ring_load@
Cw_ibn IBN 0 {0.5f*wire}
Cw_ibp IBP 0 {0.5f*wire}
Cw_iring IRING 0 {0.5f*wire}
Cw_vmid VMID 0 {0.5f*wire}
Cw_up UP 0 {0.5f*wire}
Cw_upb UPB 0 {0.5f*wire}
Cw_dn DN 0 {0.5f*wire}
Cw_dnb DNB 0 {0.5f*wire}
Cw_vctrl VCTRL 0 {0.5f*wire}
Cw_vint VINT 0 {0.5f*wire}
Cw_vsp VSP 0 {0.5f*wire}
Cw_vsn VSN 0 {0.5f*wire}
Cw_div DIV 0 {0.5f*wire}
Cw_phok PHOK 0 {0.5f*wire}
Cw_vhi VHI 0 {0.5f*wire}
Cw_vlo VLO 0 {0.5f*wire}
Cin_div DIV 0 0.3f
Cin_clk8 CLK8 0 0.3f

* control logic, co-simulated (the RTL in benches/logic/loop_logic.sv)
.model logic d_cosim simulation="ivlng" sim_args=["@logic@"] delay=5p queue_size=2048
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=25p t_fall=25p
ain [REF CLK8 PHOK rst VHI VLO] [dref dclk8 dphok drst dvhi dvlo] to_digital
* d_cosim connects a vector port most significant bit first
alogic [dref dclk8 dphok dvhi dvlo drst]
+ [d_band3 d_band2 d_band1 d_band0 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0
+ d_up2 d_dn2 d_pfd_en d_preset d_div_rst d_bias_en d_lock d_cal_fail] logic
aout [d_band3 d_band2 d_band1 d_band0 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0
+ d_up2 d_dn2 d_pfd_en d_preset d_div_rst d_bias_en d_lock d_cal_fail]
+ [BAND3_drv BAND2_drv BAND1_drv BAND0_drv TRIM5_drv TRIM4_drv TRIM3_drv TRIM2_drv TRIM1_drv TRIM0_drv
+ UP2_drv DN2_drv PFD_EN_drv PRESET_drv DIV_RST_drv BIAS_EN_drv LOCK_drv CAL_FAIL_drv] to_analog
Rband3 BAND3_drv BAND3 1k
Cin_band3 BAND3 0 0.3f
Rband2 BAND2_drv BAND2 1k
Cin_band2 BAND2 0 0.3f
Rband1 BAND1_drv BAND1 1k
Cin_band1 BAND1 0 0.3f
Rband0 BAND0_drv BAND0 1k
Cin_band0 BAND0 0 0.3f
Rtrim5 TRIM5_drv TRIM5 1k
Cin_trim5 TRIM5 0 0.3f
Rtrim4 TRIM4_drv TRIM4 1k
Cin_trim4 TRIM4 0 0.3f
Rtrim3 TRIM3_drv TRIM3 1k
Cin_trim3 TRIM3 0 0.3f
Rtrim2 TRIM2_drv TRIM2 1k
Cin_trim2 TRIM2 0 0.3f
Rtrim1 TRIM1_drv TRIM1 1k
Cin_trim1 TRIM1 0 0.3f
Rtrim0 TRIM0_drv TRIM0 1k
Cin_trim0 TRIM0 0 0.3f
Rup2 UP2_drv UP2 1k
Cin_up2 UP2 0 0.3f
Rdn2 DN2_drv DN2 1k
Cin_dn2 DN2 0 0.3f
Rpfd_en PFD_EN_drv PFD_EN 1k
Cin_pfd_en PFD_EN 0 0.3f
Rpreset PRESET_drv PRESET 1k
Cin_preset PRESET 0 0.3f
Rdiv_rst DIV_RST_drv DIV_RST 1k
Cin_div_rst DIV_RST 0 0.3f
Rbias_en BIAS_EN_drv BIAS_EN 1k
Cin_bias_en BIAS_EN 0 0.3f
Rlock LOCK_drv LOCK 1k
Cin_lock LOCK 0 0.3f
Rcal_fail CAL_FAIL_drv CAL_FAIL 1k
Cin_cal_fail CAL_FAIL 0 0.3f

* The run starts from zero node voltages with the logic in reset, so it needs no operating point,
* and the divider's count starts at its restart value.
.ic v(xring.count)=@restart_count@
.option klu rshunt=@shunt@ method=@method@

.control
set wr_singlescale
set wr_vecnames
save @vectors@
tran 1p @t_stop@ 0 @max_step@ uic
wrdata settling.dat @vectors@
echo ANALYSIS_DONE
.endc
.end
