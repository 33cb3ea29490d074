* Behavioural phase-frequency detector for closing the loop before the transistor PFD
.subckt pfd_beh VDD VSS REF DIV PFD_EN UP UPB DN DNB PHOK
.model pfd_in adc_bridge in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p
.model pfd_out dac_bridge out_low=0 out_high=0.7 t_rise=15p t_fall=15p
.model pfd_ff d_dff clk_delay=15p set_delay=15p reset_delay=15p
.model pfd_rst d_or rise_delay=40p fall_delay=15p
.model pfd_and d_and rise_delay=5p fall_delay=5p
.model pfd_nor d_nor rise_delay=5p fall_delay=5p
.model pfd_inv d_inverter rise_delay=5p fall_delay=5p
.model pfd_one d_pullup
.model pfd_zero d_pulldown
ain [REF DIV PFD_EN] [dref ddiv den] pfd_in
aone one pfd_one
azero zero pfd_zero
aden den denb pfd_inv
aboth [dup ddn] both pfd_and
arst [both denb] rst pfd_rst
aup one dref zero rst dup dupb pfd_ff
adn one ddiv zero rst ddn ddnb pfd_ff

* phase window: both pulses short, sampled on the falling reference edge
aquiet [dup ddn] quiet pfd_nor
arefb dref drefb pfd_inv
aok quiet drefb zero zero dphok dphokb pfd_ff

aout [dup dupb ddn ddnb dphok] [UP UPB DN DNB PHOK] pfd_out
.ends pfd_beh
