# Bias: ring reference current and its filter

The ring reference is a resistor-free loop. A beta-multiplier pair in weak inversion
(16 and 128 fins) puts about UT ln 8 across a triode device, whose gate overdrive comes from a
saturated diode in a third branch carrying the same current. The current then goes as
mu Cox UT^2 and does not depend on the threshold voltage. Three attempts were needed.

1. Symptom: first sizing (triode device 1 fin at 60 nm, diode 1 fin at 60 nm) gave 0.014 uA per
   branch at tt and 0.073 uA at ss_hot, a 5x spread (bias bench, transistors, operating point).
   Cause: at that size every device of the loop sat deep in weak inversion, where the drain
   leakage of the wide pair sets the current. Fix: triode device 1 fin at 20 nm. The branch
   current became 4.50 uA at tt, 4.43 uA at ss_hot and 4.38 uA at ff_cold. A diode of 2 fins
   (half the current) brought the spread back (9.6, 6.0 and 19 uA of IRING at tt, ss_hot and
   ff_cold), so the loop stays at this current.
2. Symptom: IRING read 73 uA instead of about 10 uA at tt, and 51 and 86 uA at ss_hot and
   ff_cold. Cause: the output stage that copies the core current onto the filter ran its NMOS
   mirror at 11 uA a fin at 100 nm, near the supply, so the ratio was lost. Fix: the output
   stage was resized to 4.5 uA in the NMOS mirror and 9 uA in the filtered diode.
3. Symptom: with the filter (2.5 MOhm, 1.2 pF) on the core's own diode, IRING reached only 77%
   of its final value 80 ns after the enable at ss_hot. Cause: the core's 4.5 uA had to slew the
   filter capacitor by 0.4 V. Fix: a separate output stage drives the filter, the capacitor went
   to 0.25 pF with 13 MOhm (3.3 us, 49 kHz at tt, 69 kHz at ff_cold), and the filtered diode runs
   at 9 uA. IRING is now within 1% 20 ns after the enable at tt (bias bench, 20 ps step) and within
   0.1% 35 ns after it at ss_hot (5 ps step), inside the short.

Operating point at the corners (bias bench, transistors, loads: a 2-fin diode on IBN and IBP and
a 4-fin 40 nm diode on IRING):

| corner | IBN (uA) | IBP (uA) | IRING (uA) | VMID (V) | power (uW) |
|---|---|---|---|---|---|
| tt | 10.34 | 10.10 | 9.36 | 0.3498 | 70.0 |
| ss_hot | 10.07 | 9.27 | 9.28 | 0.3311 | 58.6 |
| ff_cold | 10.61 | 10.56 | 9.19 | 0.3681 | 87.9 |

The power includes the currents delivered on IBN, IBP and IRING. It is over the architecture's 60 uW at
tt because the 30 kOhm VMID divider alone takes 16 uW and the faster filtered diode 6 uW.
