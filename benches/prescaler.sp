Prescaler and output buffer bench, both clocked through copies of the oscillator buffer
* Fields between @ signs are filled in by benches/divider.py.
.include @header@
.include @netlist@
@wire@

* supplies, from zero because the run starts without an operating point
Vpre vpre 0 pwl(0 0 5.000e-11 @vdd@)
Vout vout 0 pwl(0 0 5.000e-11 @vdd@)
Vdrv vdrv 0 pwl(0 0 5.000e-11 @vdd@)

* input clock, one cycle a period of the schedule
Vsrc src 0 @clock@
Ndrvpckpre ckpre src vdrv vdrv pmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07 ; as one branch of the oscillator buffer
Ndrvnckpre ckpre src 0 0 nmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=3.66e-07 pdej=3.66e-07 ; as one branch of the oscillator buffer
Cwckpre ckpre 0 {0.5f*wire}
Ndrvpckout ckout src vdrv vdrv pmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07 ; as one branch of the oscillator buffer
Ndrvnckout ckout src 0 0 nmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=3.66e-07 pdej=3.66e-07 ; as one branch of the oscillator buffer
Cwckout ckout 0 {0.5f*wire}

Xpre vpre 0 ckpre clk8 prescaler
* counter input
Nloadp clk8load clk8 vdrv vdrv pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; stands for the counter's clock input
Nloadn clk8load clk8 0 0 nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; stands for the counter's clock input
Cclk8load clk8load 0 0.2f
Cwclk8 clk8 0 {0.5f*wire}

Xout vout 0 ckout clkout outbuf
* the system's clock tree, outside the IP, so not scaled by cscale
Cload clkout 0 20f
Cwclkout clkout 0 {2f*wire}

.options method=@method@
.control
set wr_singlescale
set wr_vecnames
tran 1p @t_stop@ 0 @max_step@ uic
wrdata @name@.dat v(ckpre) v(clk8) v(ckout) v(clkout) i(Vpre) i(Vout)
echo ANALYSIS_DONE
.endc
.end
