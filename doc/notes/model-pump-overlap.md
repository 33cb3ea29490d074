# Pump currents read through the reset overlap

Symptom: the model answered the loop bench's 1 ns phase step more slowly than the transistors. In the sign-off run of 78adbea the largest difference was 9.66 % of the step at tt, 12.59 % at ss_hot and 9.48 % at ff_cold, each on the fourth or fifth REF edge after the step. The transistor run's VCTRL fell 168 mV in the first DN pulse at ss_hot where the model's fell 153 mV, and the charge per cycle, taken from VCTRL with the model's R and C2, was 13 to 17 % larger over the first two cycles at ss_hot, 9 to 11 % at tt and 8 to 24 % at ff_cold.

Cause: the characterisation averaged each pump pulse from 60 ps after its start to 30 ps before its end, and the end is where the detector's reset has both sources on. For the last 35 ps or so of the window the current was UP less DN, so each table read low by about a tenth of the other source's current. At ss_hot, TRIM 17, DN read 32.1 uA at 0.15 V where the pulse carries 38.3 uA, and UP read 39.6 uA at mid supply where it carries 43.6 uA. The model already adds the overlap itself with `pfd_reset_s`, so the tables counted it twice. The slow corner's reset is the longest, so it lost most.

Fix: the average ends 30 ps before the other source's reset pulse begins (`pulse_currents` in benches/characterise.py), and a pulse whose reset pulse is missing or outside it fails. At mid supply the tables rise by 2 to 5 % at tt, 7 to 11 % at ss_hot and -1 to 2 % at ff_cold. tests/test_characterise.py holds a record with the overlap, which the old window read 19 % low for UP.

## Attempts at the model's agreement

Each figure is the loop bench's model_error_pct, computed from the transistor phase-error records of the sign-off run of 78adbea (schematic) and a model run from the same start, so only the model side changed.

| attempt | tt | ss_hot | ff_cold |
|---|---|---|---|
| sign-off run of 78adbea | 9.66 % | 12.59 % | 9.48 % |
| pump tables without the reset overlap, pump runs of 78adbea reprocessed | 5.66 % | 5.02 % | 8.63 % |

The model's cold start at N = 20 keeps its band and TRIM at every corner with the new tables (13 and 21 at ss_hot, 9 and 11 at tt, 4 and 5 at ff_cold), and VCTRL moves by less than 0.3 mV, so the loop bench's transistor run starts from the same state.

What is left is one-sided: after the fix the transistors still lead the model by 47 to 86 ps on the fourth to sixth edge, and by about 20 ps for some 60 edges after that, at every corner. At ff_cold the excess charge grows from pulse to pulse (8, 18, 24 and 19 % over the first four cycles with the old tables, whose ff_cold values the fix moved by only 1 %). Both fit the pump's replica servo, which the model leaves out: while DN is steered to VCTRL, the idle UP current charges the 4 pF replica node, the servo raises the DN gate, and DN stays stronger than UP until the servo has settled again. A model of it would need the servo's step response from the characterisation, which it does not measure yet.
