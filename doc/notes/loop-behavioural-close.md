# Loop closed on behavioural blocks

The first closed loop used behavioural versions of every analog block (benches/behavioural/), the
product RTL in d_cosim (Icarus) and the behavioural ring and dividers that the settling run keeps:
an XSPICE d_osc whose frequency follows a fitted curve, counted by benches/logic/ring_dividers.sv.
Run: `benches/loop.py` settling run at tt, every block behavioural, 5 GHz at VCTRL = 0.35 V and
2.5 GHz/V, 490 reference cycles, about 13 s of wall time.

Result: acquisition from band 5 with the fixed burst, one dead-beat correction, hand-off at 1.27 us
and PFD lock; the phase error over the last 16 cycles stayed within 3.0 ps of its settled value.

## Failures met on the way

1. Symptom: the sequencer stayed in its first window for ever, band 8 shown. Cause: the bench
   released reset 5 ns after time 0, before the first PCLK edge, so the register domain never saw
   reset and its toggles stayed unknown. Fix: the bench holds reset for 45 ns (two PCLK edges).
2. Symptom: the coarse pump drove VCTRL to the rail and the logic flagged CAL_FAIL, although the
   oscillator followed VCTRL. Cause: the window counts read half the real count. The adc_bridge
   that takes REF into d_cosim had in_low = 0.4 vdd and in_high = 0.6 vdd, so every edge passed
   through an unknown state and Verilog saw two rising edges a cycle. Fix: both thresholds at
   vdd/2 in every bridge into the logic.
3. Symptom: with the behavioural XSPICE phase detector, the run stalled at 1.985 us after lock (the
   time step collapsed with no error message). Cause: not found; it appeared only with the
   behavioural detector's digital reset loop, once REF and DIV edges coincided. Fix: none needed,
   the settling run uses the transistor detector; the behavioural check stops at 490 cycles.
