# Pump currents read through the reset overlap

Symptom: the model answered the loop bench's 1 ns phase step more slowly than the transistors. In the sign-off run of 78adbea the largest difference was 9.66 % of the step at tt, 12.59 % at ss_hot and 9.48 % at ff_cold, each on the fourth or fifth REF edge after the step. The transistor run's VCTRL fell 168 mV in the first DN pulse at ss_hot where the model's fell 153 mV, and the charge per cycle, taken from VCTRL with the model's R and C2, was 13 to 17 % larger over the first two cycles at ss_hot, 9 to 11 % at tt and 8 to 24 % at ff_cold.

Cause: the characterisation averaged each pump pulse from 60 ps after its start to 30 ps before its end, and the end is where the detector's reset has both sources on. For the last 35 ps or so of the window the current was UP less DN, so each table read low by about a tenth of the other source's current. At ss_hot, TRIM 17, DN read 32.1 uA at 0.15 V where the pulse carries 38.3 uA, and UP read 39.6 uA at mid supply where it carries 43.6 uA. The model already adds the overlap itself with `pfd_reset_s`, so the tables counted it twice. The slow corner's reset is the longest, so it lost most.

Fix: the average ends 30 ps before the other source's reset pulse begins (`pulse_currents` in benches/characterise.py), and a pulse whose reset pulse is missing or outside it fails. At mid supply the tables rise by 2 to 5 % at tt, 7 to 11 % at ss_hot and -1 to 2 % at ff_cold. tests/test_characterise.py holds a record with the overlap, which the old window read 19 % low for UP.

## Attempts at the model's agreement

Each figure is the loop bench's model_error_pct (schematic). The second row is computed from the transistor phase-error records of the sign-off run of 78adbea and a model run from the same start, so only the model side changed. The third is a new loop bench run, its transistor run started from the model's new cold start, and it reads the same.

| attempt | tt | ss_hot | ff_cold |
|---|---|---|---|
| sign-off run of 78adbea | 9.66 % | 12.59 % | 9.48 % |
| pump tables without the reset overlap, pump runs of 78adbea reprocessed | 5.66 % | 5.02 % | 8.63 % |
| loop bench with this change, transistor run only (`--only transistor`, ss_hot on commit 2da96fc, ff_cold on da97c1d) | | 5.02 % | 8.63 % |

The model's cold start at N = 20 keeps its band and TRIM at every corner with the new tables (13 and 21 at ss_hot, 9 and 11 at tt, 4 and 5 at ff_cold), and VCTRL moves by less than 0.3 mV, so the loop bench's transistor run starts from the same state.

What is left is one-sided: after the fix the transistors still lead the model by 47 to 86 ps on the fourth to sixth edge, and by about 20 ps on the twelfth edge, a lead that fades over the next 20 to 30 edges, at every corner. At ff_cold the excess charge grows from pulse to pulse (8, 18, 24 and 19 % over the first four cycles with the old tables, whose ff_cold values the fix moved by only 1 %). Both fit the pump's replica servo, which the model leaves out: while DN is steered to VCTRL, the idle UP current charges the 4 pF replica node, the servo raises the DN gate, and DN stays stronger than UP until the servo has settled again. A model of it would need the servo's step response from the characterisation, which it does not measure yet.

## Rows it moves

The model bench's rows follow the pump currents. Ranges over the ratios 16 to 24 from the sign-off run of 78adbea and from the model bench runs of this change (tt on commit 21d3280, ss_hot on f9b6f5a, ff_cold on 2da96fc, each `signoff sim signoff/pll.toml model`, schematic characterisation).

| row | corner | 78adbea | this change |
|---|---|---|---|
| cold_start (us) | tt | 2.939 to 3.111 | 2.936 to 3.107 |
| | ss_hot | 2.924 to 3.167 | 2.920 to 3.155 |
| | ff_cold | 3.075 to 3.344 | 3.075 to 3.344 |
| relock (ns) | tt | 302 to 338 | 302 to 338 |
| | ss_hot | 358 to 402 | 350 to 390 |
| | ff_cold | 238 to 254 | 238 to 254 |
| bandwidth (MHz) | tt | 10.40 to 12.07 | 10.88 to 12.58 |
| | ss_hot | 11.88 to 13.64 | 13.02 to 14.81 |
| | ff_cold | 9.78 to 10.30 | 9.82 to 10.36 |
| phase_margin (deg) | tt | 60.74 to 61.71 | 60.37 to 61.48 |
| | ss_hot | 58.21 to 60.31 | 56.69 to 58.98 |
| | ff_cold | 59.54 to 59.67 | 59.55 to 59.69 |

The monitor error and the model's assertions did not change. The logic picks the same TRIM as before, so the bandwidth after trim rises with the currents, most at ss_hot.
