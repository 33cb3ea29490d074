# Settling run at ss_hot misses the acquisition lock row (fixed)

Symptom: the standalone loop bench at ss_hot (`python3 benches/loop.py --corner ss_hot --out
build/loop/ss_hot`, a clean export of commit 51f3c9a with the final pump of 38815e5, schematic)
gave acquisition_lock_error_ps = 12.50 against the 10 ps row. Every row of the transistor run was
met in the same bench (lock_error_ps 1.49, count_error 0, correction_sign 1, spur -57.2 dBc,
0.478 mW, model_error_pct 11.9).

The logic handed off at 2.05 us with band 12 and TRIM 31, so the 660-cycle run kept 146 cycles
after hand-off. The phase error started at -1064 ps, rose to about -110 ps within 25 cycles, sank
back to a plateau of -128 ps about 50 cycles after hand-off, and then climbed toward zero at about
1 ps a cycle. It was still -33 ps at the end of the run, and an exponential fitted from cycle 60 on
gives a time constant of 65 reference cycles (260 ns).

| attempt | run | cycles after hand-off | acquisition_lock_error_ps |
|---|---|---|---|
| 600-cycle settling run | tt, commit 50b107e | 80 | 9.59 (doc/notes/loop-settling-length.md) |
| 660-cycle settling run | ss_hot, commit 51f3c9a | 146 | 12.50 |
| sign-off run, six-bit pump | tt / ss_hot / ff_cold, commit d13696a | 214 / 147 / 136 | 0.50 / 12.50 / 11.97 |
| 2 uA servo tails, TRIM applied 150 cycles before hand-off | tt, ss_hot: commit 246c0ac; ff_cold: tree of 7d5da50 | 147 / 147 / 136 | 0.75 / 0.75 / 0.15 (met) |
| sign-off run, as above | tt / ss_hot / ff_cold, commit c1a91aa | 147 / 147 / 136 | 0.750 / 0.750 / 0.149 (met) |
| sign-off run, 1 pF on the pump's DN gate added | tt / ss_hot / ff_cold, commit 6875948 | | 0.502 / 0.504 / 0.737 (met) |

Cause (at the time of the 660-cycle run): not found yet. The loop filter has settled, because VINT follows VCTRL with the R C1 time
constant (about 24 cycles at ss_hot). The two were 7.8 mV apart 160 ns after hand-off and 0.07 mV
apart at the end of the run. The loop itself is fast enough: the transistor run at the same corner
is back within 10 ps of its settled value 57 cycles after the 1 ns step. Near the end the pump delivers no net charge while
the phase error is -33 ps, which means that the pump's UP and DN charges balance at a phase offset
that drifts slowly, whereas the transistor run at the same corner settles to +0.25 ps. The likely
sources are a slowly settling node in spice/cp.sp after the large VCTRL swing at hand-off (the
servo's lag network or the idle node), or charge that the coarse pair releases into VINT after the
gain bursts. The settling run does not save the pump's inner nodes, so neither is confirmed.

Next step: rerun the ss_hot settling run alone (`--only settling`) saving the pump's idle node,
servo output and the coarse pair's source nodes, and the current through R, to find which node
carries the 260 ns time constant. The row stays missed until then, and the settling run is not
lengthened to hide it, because the same drift would lengthen the real cold start.

## Cause found and fixed

The cause was the pump's servo, wound up by a TRIM step on the hand-off edge (doc/notes/cp-servo-settling.md,
with the step decks). The servo's tails went from 0.5 to 2 uA, and the logic now applies TRIM
as soon as it is computed and hands off only after the code has stood for 150 reference cycles.
Standalone loop benches of commit 246c0ac at tt and ss_hot and of the tree of commit 7d5da50 at ff_cold (the coarse pair's shunt fallback, which ff_cold needed) (`python3 benches/loop.py --corner C
--out build/loop_C`, the three corners at once on an otherwise idle machine, schematic) met the
row at every corner: acquisition_lock_error_ps 0.75 / 0.75 / 0.15 at tt / ss_hot / ff_cold, with
hand-off at 2.053 / 2.053 / 2.097 us and TRIM 11 / 27 / 3. The wait moved hand-off at tt from
1.785 to 2.053 us; at ss_hot and ff_cold the dead-beat corrections already took longer than the
wait. The transistor runs of the same benches gave lock_error_ps 0.35 / 1.49 / 0.01,
count_error 0, correction_sign +1 and model_error_pct 12.6 / 13.7 / 8.6. The bench took 48.6 /
38.6 / 47.9 minutes; the settling runs at tt and ff_cold again fell back to 10 GOhm and 4 ps.
