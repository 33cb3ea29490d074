* Boatswain-clock analog top
.subckt pll VDD VSS REF CLKOUT BAND0 BAND1 BAND2 BAND3 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ P0 P1 P2 P3 UP2 DN2 PFD_EN PRESET DIV_RST BIAS_EN CLK8 PHOK VHI VLO

* references
Xbias VDD VSS BIAS_EN IBN IBP IRING VMID bias

* phase path
Xpfd VDD VSS REF DIV PFD_EN UP UPB DN DNB PHOK pfd
Xcp VDD VSS UP UPB DN DNB UP2 DN2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 IBN IBP VCTRL VINT cp
Xlpf VDD VSS VCTRL VINT PRESET VMID lpf
Xvwin VDD VSS VCTRL PFD_EN VHI VLO vwin

* oscillator
Xv2i VDD VSS VCTRL IRING VSP VSN v2i
Xring VDD VSS VSP VSN BAND0 BAND1 BAND2 BAND3 RING ring
Xvcobuf VDD VSS RING CKDIV CKPRE CKOUT vcobuf

* dividers and output
Xdivider VDD VSS CKDIV P0 P1 P2 P3 DIV_RST DIV divider
Xprescaler VDD VSS CKPRE CLK8 prescaler
Xoutbuf VDD VSS CKOUT CLKOUT outbuf

* wire loads between blocks
Cw_ibn IBN VSS {0.5f*wire}
Cw_ibp IBP VSS {0.5f*wire}
Cw_iring IRING VSS {0.5f*wire}
Cw_vmid VMID VSS {0.5f*wire}
Cw_up UP VSS {0.5f*wire}
Cw_upb UPB VSS {0.5f*wire}
Cw_dn DN VSS {0.5f*wire}
Cw_dnb DNB VSS {0.5f*wire}
Cw_vctrl VCTRL VSS {0.5f*wire}
Cw_vint VINT VSS {0.5f*wire}
Cw_vsp VSP VSS {0.5f*wire}
Cw_vsn VSN VSS {0.5f*wire}
Cw_ring RING VSS {0.5f*wire}
Cw_ckdiv CKDIV VSS {0.5f*wire}
Cw_ckpre CKPRE VSS {0.5f*wire}
Cw_ckout CKOUT VSS {0.5f*wire}
Cw_div DIV VSS {0.5f*wire}
Cw_clk8 CLK8 VSS {0.5f*wire}
Cw_phok PHOK VSS {0.5f*wire}
Cw_vhi VHI VSS {0.5f*wire}
Cw_vlo VLO VSS {0.5f*wire}
Cw_band0 BAND0 VSS {0.5f*wire}
Cw_band1 BAND1 VSS {0.5f*wire}
Cw_band2 BAND2 VSS {0.5f*wire}
Cw_band3 BAND3 VSS {0.5f*wire}
Cw_trim0 TRIM0 VSS {0.5f*wire}
Cw_trim1 TRIM1 VSS {0.5f*wire}
Cw_trim2 TRIM2 VSS {0.5f*wire}
Cw_trim3 TRIM3 VSS {0.5f*wire}
Cw_trim4 TRIM4 VSS {0.5f*wire}
Cw_trim5 TRIM5 VSS {0.5f*wire}
Cw_p0 P0 VSS {0.5f*wire}
Cw_p1 P1 VSS {0.5f*wire}
Cw_p2 P2 VSS {0.5f*wire}
Cw_p3 P3 VSS {0.5f*wire}
Cw_up2 UP2 VSS {0.5f*wire}
Cw_dn2 DN2 VSS {0.5f*wire}
Cw_pfden PFD_EN VSS {0.5f*wire}
Cw_preset PRESET VSS {0.5f*wire}
Cw_divrst DIV_RST VSS {0.5f*wire}
Cw_biasen BIAS_EN VSS {0.5f*wire}

* reference and output clock lines
Cw_ref REF VSS {2f*wire}
Cw_clkout CLKOUT VSS {2f*wire}
.ends pll
