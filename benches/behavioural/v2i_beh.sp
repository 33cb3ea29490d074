* Behavioural V-to-I: the ring's control follows VCTRL directly (the oscillator curve is fitted against VCTRL)
.subckt v2i_beh VDD VSS VCTRL IRING VSP VSN
Rin IRING VSS 5k
Esn VSN VSS VCTRL VSS 1
Esp VSP VSS VDD VCTRL 1
.ends v2i_beh
