# Settling run ends before the phase error has settled

Symptom: the standalone loop bench at tt (`python3 benches/loop.py --corner tt --out build/loop/tt`,
a clean export of commit 50b107e, schematic) gave acquisition_lock_error_ps = 9.59 against the
10 ps row. The settling run had 600 reference cycles, and the logic handed off at 2.08 us, so the
record held only 80 cycles after hand-off. Its phase error started at -1306 ps, overshot to +65 ps
about 15 cycles later, and was still falling at the end (13.8 ps sixteen cycles before the end,
2.9 ps at the end). measure.settle_time put lock exactly 64 cycles after hand-off, which left no
spare cycle.

Cause: the gain is now measured with two coarse bursts (away from the target, then back across
it), which moves hand-off about 130 cycles later than with the single burst. After hand-off the
first DIV edge comes on the 14th ring edge, about 1.2 ns ahead of its REF edge, and the correction
pulls VINT about 20 mV below VCTRL. VINT then recovers through R with the R C1 time constant
(12 kOhm and 6 pF, 72 ns or 18 reference cycles), and the phase error that feeds it decays with
it. The VINT waveform of the run shows that time constant directly (18.7 mV behind VCTRL 60 ns
after hand-off, 1.4 mV at 252 ns).

Fix: the settling run is 660 cycles, which leaves about 140 cycles after a hand-off at tt, or
about eight time constants. The transistor run's own lock row is not affected, because it starts
in lock. The longer run costs about 4 minutes of the settling run's wall time.

## 620 cycles

The settling run is the longest path of the sign-off run (loop-step.md, loop-runtime.md), so its
length was checked again on the settling runs of the sign-off run of commit 17205bf (660 cycles,
gear at 5 ps, schematic). Each record was read only up to the end of a shorter run; the simulator's
steps before that point do not depend on where the run ends, so the figures are those that the
shorter run gives. acquisition_lock_error_ps, with the cycles left after hand-off:

| cycles | tt (hand-off 2.053 us) | ss_hot (2.053 us) | ff_cold (2.061 us) |
|---|---|---|---|
| 660 (that run) | 0.757 (147) | 0.506 (147) | 1.02 (145) |
| 640 | 0.505 (127) | 0.506 (127) | 1.02 (125) |
| 620 | 0.0014 (107) | 1.01 (107) | 0.766 (105) |
| 600 | 1.03 (87) | 1.28 (87) | 1.03 (85) |

In these records the phase error is at its floor of about 1 ps by 85 cycles after hand-off, where
the 600-cycle run of 50b107e above had still been settling. The run is now 620 cycles, which
keeps more than 100 cycles after hand-off at every corner and takes about 6 % off the settling
run.

## 700 cycles

The acquisition lock now also needs LOCK high at the end of the run, and LOCK came after the end of
the 620-cycle run at ff_cold in the sign-off run of 78adbea. The run is 700 cycles
(loop-acquisition-lock.md).
