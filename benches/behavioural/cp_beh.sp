* Behavioural charge pump: Icp = Iu (8 + TRIM) into VCTRL, I2 into VINT, soft compliance at the rails
.subckt cp_beh VDD VSS UP UPB DN DNB UP2 DN2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 IBN IBP VCTRL VINT
.param iu=2u i2=8u vt=0.35 edge=0.03
Rbn IBN VSS 20k
Rbp IBP VDD 20k
Btrim trim VSS V = u(v(TRIM0)-vt) + 2*u(v(TRIM1)-vt) + 4*u(v(TRIM2)-vt) + 8*u(v(TRIM3)-vt) + 16*u(v(TRIM4)-vt)
+ + 32*u(v(TRIM5)-vt)
Rtrim trim VSS 1meg
Bup VSS VCTRL I = iu*(8+v(trim))*0.5*(1+tanh((v(UP)-vt)/edge))*tanh(max(v(VDD)-v(VCTRL),0)/0.05)
Bdn VCTRL VSS I = iu*(8+v(trim))*0.5*(1+tanh((v(DN)-vt)/edge))*tanh(max(v(VCTRL),0)/0.05)
Bup2 VSS VINT I = i2*0.5*(1+tanh((v(UP2)-vt)/edge))*tanh(max(v(VDD)-v(VINT),0)/0.05)
Bdn2 VINT VSS I = i2*0.5*(1+tanh((v(DN2)-vt)/edge))*tanh(max(v(VINT),0)/0.05)
.ends cp_beh
