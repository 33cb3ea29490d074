# Charge pump: trim range short of 4.9:1

The pump current is meant to be Iu (8 + TRIM) with Iu about 2 uA, a range of 39/8 = 4.875 from
TRIM 0 to 31. The figures are icp_trim0_ua and icp_trim31_ua of `benches/pfdcp.py` (schematic,
transistors, VCTRL and VINT at mid supply, mean of UP and DN).

| attempt | DAC | TRIM 0 | TRIM 31 | range | run |
|---|---|---|---|---|---|
| 1 | PMOS legs from IBP with series switches, NMOS mirror into the UP reference, l = 40 nm | 17.18 uA | 74.71 uA | 4.35 | pfdcp bench, tt |
| 2 | as 1 with l = 80 nm in the DAC and its mirror | | | 4.64 | operating point of the pump alone with UP and DN on, tt (no bench run) |
| 3 | NMOS legs from IBN switched at the gate, sinking straight from the UP reference, which repeats the steering switch drop | 16.55 uA | 77.45 uA | 4.68 | pfdcp bench, tt |

Cause: every mirror in the chain sees a drain voltage that moves with the current. In attempt 1
the DAC legs gained 4 % at TRIM 0 (their drain sat 0.12 V above the diode's), the NMOS mirror lost
2.4 % at TRIM 31, and the UP source lost 3.6 % at TRIM 31 because its drain sat 0.12 V below its
reference's. Attempt 3 removes the NMOS mirror and the series switches, and the reference's
replica switch (a quarter of the output switch) brings the source and reference drains within
0.05 V of each other at mid supply. The remaining error is the DAC legs (+3 % at TRIM 0, their
drain is the UP reference node at 0.29 to 0.38 V) and the source at TRIM 31 (-1.7 %).

The loop needs about 6:1, which five bits could not give. The sixth bit (a 32-fin leg) makes the
nominal range 71/8 = 8.9. With the bias block feeding the pump, the pfdcp bench at tt gave
17.98 uA at TRIM 0 and 150.2 uA at TRIM 63 (commit 6df0018), a range of 8.35. Each unit is
2.25 uA at the bottom and 2.12 uA at the top, because the mirror error at high current remains.
The ranges at each corner are in the design page. The loop logic sets TRIM from the measured
loop gain, and the model takes the real currents at TRIM 0, 17 and 63 from the
characterisation at its corner.
