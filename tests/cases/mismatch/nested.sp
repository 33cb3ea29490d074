* oscillator built from two stages, each with a nested inverter, beside an unseeded user of the stage
.subckt osc VDD VSS EN OUT
N1 A EN VSS VSS nmos_lvt nfin=1 l=20n ; one fin
N2 A EN VDD VDD pmos_lvt
+ nfin=64 l=40n ; many fins, longer
X1 VDD VSS A B stage
X2 VDD VSS B OUT stage ; second stage
C1 OUT VSS 1f
.ends osc

.subckt stage VDD VSS IN OUT
NP OUT IN VDD VDD pmos_lvt nfin=4 l=20n
NN OUT IN VSS VSS nmos_lvt nfin=2 l=20n
XI VDD VSS OUT D inv
.ends stage

.subckt inv VDD VSS IN OUT
NP OUT IN VDD VDD pmos_lvt nfin=2 l=20n
NN OUT IN VSS VSS nmos_lvt nfin=2 l=20n
.ends inv

.subckt other VDD VSS A Y
NX A A VSS VSS nmos_lvt nfin=1 l=20n
X9 VDD VSS A Y stage
.ends other
