* Behavioural bias: pump references, ring reference current and VMID
.subckt bias_beh VDD VSS BIAS_EN IBN IBP IRING VMID
.param iring=60u vt=0.35
Bibn VDD IBN I = 10u*u(v(BIAS_EN)-vt)
Bibp IBP VSS I = 10u*u(v(BIAS_EN)-vt)
Biring VDD IRING I = iring*u(v(BIAS_EN)-vt)
Rm1 VDD VMID {10k*rscale}
Rm2 VMID VSS {10k*rscale}
.ends bias_beh
