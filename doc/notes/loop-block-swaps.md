# Loop: behavioural blocks swapped for transistors

The loop was first closed with every analog block behavioural (loop-behavioural-close.md) and then
the blocks were swapped for their transistor netlists, keeping the loop locked. All runs are the
settling run of `benches/loop.py` at tt (logic in d_cosim, behavioural ring and dividers), 490
reference cycles, started from band 5 or 9 with VCTRL at VMID.

| step | transistor blocks | behavioural blocks | result | wall |
|---|---|---|---|---|
| 1 | none | bias, pfd, cp, lpf, v2i | hand-off 1.27 us, lock error 3.0 ps | 13 s |
| 2 | pfd | bias, cp, lpf, v2i | stopped, "timestep too small" at 3.1 ns (20 ps and 10 ps maximum step) | |
| 3 | cp | bias, pfd, lpf, v2i | stopped at 176 ns on the behavioural detector's bridge output | |
| 4 | pfd, cp, lpf | bias, v2i | hand-off 1.27 us, lock error 0.89 ps (5 ps maximum step) | 15.2 min |
| 5 | bias, pfd, cp, lpf, v2i | none | hand-off 1.19 us, lock error 0.69 ps, band 9, TRIM 15 (5 ps maximum step) | 19.5 min |

Then the transistor run (every block of spice/ on transistors, 110 cycles, 1 ns reference step
at cycle 12, band 9, TRIM 16, 4 ps maximum step, KLU): lock error 0.20 ps over the last 16
cycles, spur -67.7 dBc, 0.53 mW, output 4.99996 GHz, 20 CLK8 cycles in 8 reference cycles, and
VCTRL 23.5 mV lower 12 cycles after the late reference edge; 21.1 minutes of wall time.

## Failures

1. Symptom: steps 2 and 3 stopped with "timestep too small" (cause unrecorded, or naming REF or
   a bridge output) at a 10 or 20 ps maximum step; gear, KLU or the sparse solver only moved the
   stop. Cause: the transistor detector alone, driven through 1 kOhm from a pulse source, stops
   the same way at its first REF edge at 20 ps and runs clean at 10 ps or less, while an inverter
   in its place runs at 50 ps; with the logic's events in the deck 10 ps was not enough either.
   Fix: the settling run uses a 5 ps maximum step, which ran steps 4 and 5 through.
2. Symptom: in step 5 the settled VCTRL (0.244 V) differed from the characterised 5 GHz point
   (0.327 V). Cause: the V-to-I netlist was changed between the characterisation and the run, so
   the fitted curve was stale. Fix: none needed in the bench, which always characterises and
   runs on the same netlist in one invocation; noted because a stale curve still locks (the
   behavioural ring only needs a monotonic curve) and so does not show up as a failure.
