* Boatswain-clock phase-frequency detector
.subckt pfd VDD VSS REF DIV PFD_EN UP UPB DN DNB PHOK

* enable input
Nenp enb PFD_EN VDD VDD pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; static enable, minimum
Nenn enb PFD_EN VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; static enable, minimum

* reset, (UP and DN) or not enabled
Naoip1 aoi_s up_n VDD VDD pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; two fins, in series with Naoip3
Naoip2 aoi_s dn_n VDD VDD pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; two fins, in series with Naoip3
Naoip3 rstb enb aoi_s VDD pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; two fins, in series with Naoip1 or 2
Naoin1 rstb up_n aoi_m VSS nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; two fins, part of the 30 to 60 ps reset
Naoin2 aoi_m dn_n VSS VSS nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; in series with Naoin1
Naoin3 rstb enb VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; static enable path, minimum
* reset driver, which with the AOI and the clear devices sets the 30 to 60 ps reset pulse
Nrstp rst rstb VDD VDD pmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=3.66e-07 pdej=3.66e-07 ; drives four gates
Nrstn rst rstb VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; minimum, the release has most of a cycle

* REF half, TSPC with reset
Nup_arm_p1 up_s rst VDD VDD pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; precharge has half a REF cycle
Nup_arm_p2 up_a REF up_s VDD pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; precharge has half a REF cycle
Nup_arm_n up_a rst VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; minimum, light arm net
Nup_clr up_b up_a VDD VDD pmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=3.66e-07 pdej=3.66e-07 ; clears UP, in the reset path
Nup_set1 up_b up_a up_m VSS nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; stack of two, REF edge to UP
Nup_set2 up_m REF VSS VSS nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; stack of two, REF edge to UP
* keeper, holds up_b while REF is low, so the operating point is defined
Nup_keep up_b up_n VDD VDD pmos_rvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; weak against the set stack
Nup_keepn up_b up_n VSS VSS nmos_rvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; weak, as Nup_keep

* DIV half, the same
Ndn_arm_p1 dn_s rst VDD VDD pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; precharge has half a REF cycle
Ndn_arm_p2 dn_a DIV dn_s VDD pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; precharge has half a REF cycle
Ndn_arm_n dn_a rst VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; minimum, light arm net
Ndn_clr dn_b dn_a VDD VDD pmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=3.66e-07 pdej=3.66e-07 ; clears DN, in the reset path
Ndn_set1 dn_b dn_a dn_m VSS nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; stack of two, DIV edge to DN
Ndn_set2 dn_m DIV VSS VSS nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; stack of two, DIV edge to DN
Ndn_keep dn_b dn_n VDD VDD pmos_rvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; weak against the set stack
Ndn_keepn dn_b dn_n VSS VSS nmos_rvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; weak, as Ndn_keep

* Complementary outputs. The true output goes through a resistor in place
* of an inverter, so that each pair crosses at one time. The drivers are
* skewed (UP side fast low, DN side fast high) so that the pump switches
* make before they break.
Nupn1p up_n up_b VDD VDD pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; drives the AOI, keeper and UPB stage
Nupn1n up_n up_b VSS VSS nmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=3.66e-07 pdej=3.66e-07 ; ends the UP pulse, sets UP against DN
Nupbp UPB up_n VDD VDD pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; slow rise, 16-fin switch gate
Nupbn UPB up_n VSS VSS nmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07 ; fast fall, make before break
Rupt up_b up_t {8k*rscale} ; an inverter delay
Nupp UP up_t VDD VDD pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; slow rise, 16-fin switch gate
Nupn UP up_t VSS VSS nmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=4.88e-07 pdej=4.88e-07 ; fast fall, make before break
Ndnn1p dn_n dn_b VDD VDD pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; drives the AOI, keeper and DNB stage
Ndnn1n dn_n dn_b VSS VSS nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; ends the DN pulse, sets DN against UP
Ndnbp DNB dn_n VDD VDD pmos_lvt nfin=6 l=20n asej=5.508e-15 adej=5.508e-15 psej=7.32e-07 pdej=7.32e-07 ; fast rise into a 16-fin switch gate
Ndnbn DNB dn_n VSS VSS nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; slow fall, make before break
Rdnt dn_b dn_t {8k*rscale}
Ndnp DN dn_t VDD VDD pmos_lvt nfin=6 l=20n asej=5.508e-15 adej=5.508e-15 psej=7.32e-07 pdej=7.32e-07 ; fast rise, make before break
Ndnn DN dn_t VSS VSS nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; slow fall, make before break

* Phase window. The flop is clocked one window after the first rising edge
* of REF or DIV and samples whether both are high by then. It works on the
* inputs, not on UP and DN, because a 30 ps pulse would not pass the window
* delay.
Nneitherp1 neither_s REF VDD VDD pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; minimum, Cwin sets the window
Nneitherp2 neither DIV neither_s VDD pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; minimum, Cwin sets the window
Nneithern1 neither REF VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; minimum, Cwin sets the window
Nneithern2 neither DIV VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; minimum, Cwin sets the window
Nwin1p win1 neither VDD VDD pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; minimum, charges Cwin
Nwin1n win1 neither VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; minimum, discharges Cwin
* window delay
Cwin win1 VSS {3f*cscale} ; 50 ps at tt
Nwin2p win2 win1 VDD VDD pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; minimum, part of the window delay
Nwin2n win2 win1 VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; minimum, part of the window delay
Nwin3p sample win2 VDD VDD pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; minimum, the flop clock
Nwin3n sample win2 VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; minimum, the flop clock
Napartp apart REF VDD VDD pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; minimum, sampled one window later
Napartp2 apart DIV VDD VDD pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; minimum, sampled one window later
Napartn1 apart REF apart_m VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; minimum, sampled one window later
Napartn2 apart_m DIV VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; minimum, sampled one window later
Nbothp both apart VDD VDD pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; minimum, one flop input
Nbothn both apart VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; minimum, one flop input

* window flop, TSPC, D = both on the rising edge of sample
Nff1p1 ff_s1 both VDD VDD pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; minimum, PHOK has the rest of the cycle
Nff1p2 ff_x sample ff_s1 VDD pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; minimum, PHOK has the rest of the cycle
Nff1n ff_x both VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; minimum, PHOK has the rest of the cycle
Nff2p ff_y sample VDD VDD pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; minimum, PHOK has the rest of the cycle
Nff2n1 ff_y ff_x ff_s2 VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; minimum, PHOK has the rest of the cycle
Nff2n2 ff_s2 sample VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; minimum, PHOK has the rest of the cycle
Nff3p ff_qb ff_y VDD VDD pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; beats the keeper
Nff3n1 ff_qb sample ff_s3 VSS nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; stack of two, beats the keeper
Nff3n2 ff_s3 ff_y VSS VSS nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; stack of two, beats the keeper
Nphokp PHOK ff_qb VDD VDD pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; minimum, 1.5 fF logic input
Nphokn PHOK ff_qb VSS VSS nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; minimum, 1.5 fF logic input
* weak keeper, the flop output is held for the whole reference cycle
Nkeepp ff_qb PHOK VDD VDD pmos_rvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; weak
Nkeepn ff_qb PHOK VSS VSS nmos_rvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=1.22e-07 pdej=1.22e-07 ; weak, as Nkeepp

* wire loads
Cw1 enb VSS {0.15f*wire}
Cw2 aoi_s VSS {0.15f*wire}
Cw3 aoi_m VSS {0.15f*wire}
Cw4 rstb VSS {0.15f*wire}
Cw5 rst VSS {0.15f*wire}
Cw6 up_s VSS {0.15f*wire}
Cw7 up_a VSS {0.15f*wire}
Cw8 up_b VSS {0.15f*wire}
Cw9 up_m VSS {0.15f*wire}
Cw10 dn_s VSS {0.15f*wire}
Cw11 dn_a VSS {0.15f*wire}
Cw12 dn_b VSS {0.15f*wire}
Cw13 dn_m VSS {0.15f*wire}
Cw14 neither_s VSS {0.15f*wire}
Cw15 neither VSS {0.15f*wire}
Cw16 win1 VSS {0.15f*wire}
Cw17 win2 VSS {0.15f*wire}
Cw18 sample VSS {0.15f*wire}
Cw19 ff_s1 VSS {0.15f*wire}
Cw20 ff_x VSS {0.15f*wire}
Cw21 ff_y VSS {0.15f*wire}
Cw22 ff_s2 VSS {0.15f*wire}
Cw23 ff_qb VSS {0.15f*wire}
Cw24 ff_s3 VSS {0.15f*wire}
Cw25 up_n VSS {0.15f*wire}
Cw26 up_t VSS {0.15f*wire}
Cw27 dn_n VSS {0.15f*wire}
Cw28 dn_t VSS {0.15f*wire}
Cw29 apart VSS {0.15f*wire}
Cw30 apart_m VSS {0.15f*wire}
Cw31 both VSS {0.15f*wire}
.ends pfd
