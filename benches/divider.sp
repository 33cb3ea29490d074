Divider bench: the 2/3 chain at one ratio, clocked through a copy of the oscillator buffer
* Fields between @ signs are filled in by benches/divider.py.
.include @header@
.include @netlist@
@wire@
.include @spice@/divider.sp

* supplies, from zero because the run starts without an operating point
Vdiv vdiv 0 pwl(0 0 5.000e-11 @vdd@)
Vdrv vdrv 0 pwl(0 0 5.000e-11 @vdd@)

* input clock, one cycle a period of the schedule
Vsrc src 0 @clock@
Ndrvpcin cin src vdrv vdrv pmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07 ; as one branch of the oscillator buffer
Ndrvncin cin src 0 0 nmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=3.66e-07 pdej=3.66e-07 ; as one branch of the oscillator buffer
Cwcin cin 0 {0.5f*wire}

* ratio bits P = N - 16 and the reset, through 1 kOhm
Vp0 p0_drv 0 pwl(0 0 5.000e-11 @p0@)
Rp0 p0_drv p0 1k
Cwp0 p0 0 {0.5f*wire}
Vp1 p1_drv 0 pwl(0 0 5.000e-11 @p1@)
Rp1 p1_drv p1 1k
Cwp1 p1 0 {0.5f*wire}
Vp2 p2_drv 0 pwl(0 0 5.000e-11 @p2@)
Rp2 p2_drv p2 1k
Cwp2 p2 0 {0.5f*wire}
Vp3 p3_drv 0 pwl(0 0 5.000e-11 @p3@)
Rp3 p3_drv p3 1k
Cwp3 p3 0 {0.5f*wire}
Vrst rst_drv 0 pwl(0 0 5.000e-11 @vdd@ @release_start@ @vdd@ @release_stop@ 0)
Rrst rst_drv div_rst 1k
Cwrst div_rst 0 {0.5f*wire}

Xdut vdiv 0 cin p0 p1 p2 p3 div_rst div divider

* detector input
Nloadp divload div vdrv vdrv pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; stands for the detector's DIV input
Nloadn divload div 0 0 nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; stands for the detector's DIV input
Cdivload divload 0 0.2f
Cwdiv div 0 {0.5f*wire}

.options method=@method@
.control
set wr_singlescale
set wr_vecnames
tran 1p @t_stop@ 0 @max_step@ uic
wrdata @name@.dat v(cin) v(div) i(Vdiv)
echo ANALYSIS_DONE
.endc
.end
