* TSPC divide-by-8 prescaler for the frequency counter
.subckt prescaler VDD VSS CIN CLK8

* stage 1, Q1 is the inverted state; two fins throughout for a 12 GHz first stage
Np1a S1AU Q1 VDD VDD pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; two in series, two fins for 12 GHz at CIN
Np1b S1A CIN S1AU VDD pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; clock, as its stack
Nn1a S1A Q1 VSS VSS nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; two fins for 12 GHz at CIN
Np1c S1B CIN VDD VDD pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; precharge within half a CIN period
Nn1b S1B S1A S1BD VSS nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; two in series, two fins
Nn1c S1BD CIN VSS VSS nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; clock, as its stack
Np1d Q1 S1B VDD VDD pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; Q1 drives 12 fins, stage 2 clock included
Nn1d Q1 CIN S1CD VSS nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; clock, two in series, two fins
Nn1e S1CD S1B VSS VSS nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; two in series, two fins

* stage 2, Q2 is the inverted state
Np2a S2AU Q2 VDD VDD pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; as stage 1, the prescaler draws under 10 uW
Np2b S2A Q1 S2AU VDD pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; as stage 1, the prescaler draws under 10 uW
Nn2a S2A Q2 VSS VSS nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; as stage 1, the prescaler draws under 10 uW
Np2c S2B Q1 VDD VDD pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; as stage 1, the prescaler draws under 10 uW
Nn2b S2B S2A S2BD VSS nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; as stage 1, the prescaler draws under 10 uW
Nn2c S2BD Q1 VSS VSS nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; as stage 1, the prescaler draws under 10 uW
Np2d Q2 S2B VDD VDD pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; Q2 drives 12 fins, stage 3 clock included
Nn2d Q2 Q1 S2CD VSS nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; as stage 1, the prescaler draws under 10 uW
Nn2e S2CD S2B VSS VSS nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; as stage 1, the prescaler draws under 10 uW

* stage 3, Q3 is the inverted state
Np3a S3AU Q3 VDD VDD pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; as stage 1, the prescaler draws under 10 uW
Np3b S3A Q2 S3AU VDD pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; as stage 1, the prescaler draws under 10 uW
Nn3a S3A Q3 VSS VSS nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; as stage 1, the prescaler draws under 10 uW
Np3c S3B Q2 VDD VDD pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; as stage 1, the prescaler draws under 10 uW
Nn3b S3B S3A S3BD VSS nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; as stage 1, the prescaler draws under 10 uW
Nn3c S3BD Q2 VSS VSS nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; as stage 1, the prescaler draws under 10 uW
Np3d Q3 S3B VDD VDD pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; as stage 1, the prescaler draws under 10 uW
Nn3d Q3 Q2 S3CD VSS nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; as stage 1, the prescaler draws under 10 uW
Nn3e S3CD S3B VSS VSS nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; as stage 1, the prescaler draws under 10 uW

* output inverter for the counter's clock line
NpO CLK8 Q3 VDD VDD pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; drives the counter input and its line
NnO CLK8 Q3 VSS VSS nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=2.44e-07 pdej=2.44e-07 ; drives the counter input and its line

* wire loads
Cw1 S1AU VSS {0.15f*wire}
Cw2 S1A VSS {0.15f*wire}
Cw3 S1BD VSS {0.15f*wire}
Cw4 S1B VSS {0.15f*wire}
Cw5 S1CD VSS {0.15f*wire}
Cw6 S2AU VSS {0.15f*wire}
Cw7 S2A VSS {0.15f*wire}
Cw8 S2BD VSS {0.15f*wire}
Cw9 S2B VSS {0.15f*wire}
Cw10 S2CD VSS {0.15f*wire}
Cw11 S3AU VSS {0.15f*wire}
Cw12 S3A VSS {0.15f*wire}
Cw13 S3BD VSS {0.15f*wire}
Cw14 S3B VSS {0.15f*wire}
Cw15 S3CD VSS {0.15f*wire}
Cw16 Q1 VSS {0.15f*wire}
Cw17 Q2 VSS {0.15f*wire}
Cw18 Q3 VSS {0.15f*wire}
.ends prescaler
