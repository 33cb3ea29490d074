# Band step in lock

The band search picks a band at the temperature and supply of the moment, and a band then drifts
by -20.1% to +20.5% from 25 C and 0.70 V to the corners of -40 to 125 C and 5% of supply
(ring-drift.md). That is more than a band covers inside the control window, so without help VCTRL
walks to a rail, PHOK is lost and a full recalibration of about 3 us follows. The counts and PHOK
stay good all the way there, so the logic needs its own view of VCTRL.

## Design

The window detector (spice/vwin.sp, vwin-comparator.md) gives two flags, VCTRL above 5/7 of vdd
and below 2/7 of vdd (0.5 V and 0.2 V at 0.7 V), each about 50 mV inside the control window of
0.15 V to vdd - 0.15 V. The detector runs while PFD_EN is high. In `pll_ctrl` the flags pass
through a two-flop synchroniser into REF, and `band_step` acts on them:

- A flag held for 128 REF cycles (the dwell) while LOCK is set steps BAND by one, up for
  `vctrl_high` (band 15 is the fastest) and down for `vctrl_low`.
- The step clears LOCK without LOL. The PFD keeps running and pulls the loop in, and the
  automatic recalibrations are held off until LOCK is back or for 512 cycles.
- A step in the direction opposite to the last needs both flags low for a whole dwell in lock
  first. A step in the same direction only needs its own dwell.
- At band 15 (or 0) a due step sets STATUS.BAND_LIMIT instead, and the band stays.
- STATUS.BAND_STEPS counts the steps since hand-off. FORCE.NO_STEP turns stepping off.

For example, at tt with model/params_tt.txt, a ring that slows by 20% over 40 us takes the loop
from band 8 to band 11. Each time VCTRL has stood above 0.5 V for the dwell, the band goes up by
one, VCTRL settles about 0.1 V lower after dipping 0.2 V during the pull-in, and LOCK is back 440
to 450 ns later.

## Dwell and hysteresis

The dwell counts only while LOCK is set, and a flag that drops or a LOCK that falls restarts it.
A 2 ns reference step clears LOCK for about 100 cycles (the relock cases of tests/rtl), so the
VCTRL swing of a relock never adds up to a step, whatever its size. After a band step the dwell
also waits for LOCK, by which time the pull-in is over. Thermal drift takes milliseconds per
degree, so a dwell of 0.51 us costs nothing there. In the model's drift run, a ramp of 20% in
40 us, VCTRL moves about 4 mV at tt during one dwell.

A band step moves VCTRL by 0.035 to 0.066 V at ff_cold, about 0.1 V at tt and 0.11 to 0.22 V at
ss_hot (band spacing over Kvco at VMID in the parameter files), against 0.28 to 0.31 V between
the two thresholds. A step therefore lands inside the window, and the next step can only come
from more drift. The rule on opposite steps covers the case where a step lands beyond the other
threshold, as a band much wider than these would: the loop then stays on the new band, with its
flag set, until it has been quiet for a dwell, and never steps back and forth.

## Relock

We kept the PFD running through the step and let the loop pull in. The pull-in starts from the
right phase, the frequency error is the band spacing of 3 to 7%, and LOCK was back 388 to 488 ns
after every step at every corner in the model. VCTRL swings well past its final value during the
pull-in, because C2 is small and the main pump's pulses, long while the phase error grows, kick it
through the zero resistor. That swing is the one miss of the drift runs (below).

Three other relocks were tried in the model, each in the same drift runs (20 us ramps, thresholds
at 2/7 and 5/7 of vdd). The table gives the VCTRL range from the first LOCK to the end of each run,
against a window of 0.15 to 0.55 V at tt and 0.15 to 0.515 V at ss_hot. A blank was not run.

| relock | tt, ring slowing | tt, ring speeding | ss_hot, slowing | ss_hot, speeding | ff_cold, speeding |
|---|---|---|---|---|---|
| PFD running, no help (kept) | 0.313 to 0.522 V | 0.191 to 0.320 V | 0.144 to 0.511 V | 0.173 to 0.412 V | 0.205 to 0.357 V |
| 8-cycle PRESET to VMID, PFD running | 0.319 to 0.522 V | 0.093 to 0.350 V | 0.120 to 0.510 V | 0.173 to 0.431 V | 0.131 to 0.368 V |
| 8-cycle PRESET with PFD_EN low and DIV_RST high, released as at hand-off | 0.172 to 0.522 V | | 0.067 to 0.510 V | 0.082 to 0.391 V | 0.166 to 0.368 V |
| coarse burst of 5% of the target sized from the gain, PFD running | 0.315 to 0.522 V | 0.191 to 0.320 V | 0.144 to 0.510 V | 0.173 to 0.423 V | 0.205 to 0.357 V |

VMID is not where the new band locks. At tt the loop at 0.19 V needs about 0.285 V after a step
down, so the preset overshoots by 3.8% of frequency, and 32 ns of that build a phase error of 1 ns.
Its first correction kicks VCTRL to 0.14 V. A release as a hand-off starts with the divider's own
restart offset of about 1.2 ns and does the same. The coarse burst moves VINT over up to 40
cycles, while the swing comes within the first 30 ns, so it changed nothing.

## Pull-in dip at ss_hot

Symptom: in the drift run at ss_hot, after a step to a faster band, VCTRL fell to 0.135 V, 15 mV
below the window, for a few tens of nanoseconds. `band_drift_margin_pct` was -3.98%, where the
same run counted only while LOCK is set gives 6.13%.

Cause: at ss_hot a band step is 6 to 7% of frequency against about 4% of reach from VMID to each
threshold, and a step is 0.19 to 0.22 V of VCTRL. The loop also runs its largest TRIM there (28).
Starting at 0.49 V, the proportional kicks during the pull-in take VCTRL 0.36 V down, before it
settles at about 0.30 V.

Fix: none found yet. The relocks above were no better. Raising the upper threshold would start
the step higher, but at ff_cold LOCK is already lost at 0.533 V (below), so 5/7 of vdd is about the
highest ratio that serves both corners. The dip does not cost a recalibration: LOCK was back within
488 ns after every step.

## PHOK at the top of the window at ff_cold

In the ff_cold drift run with a 20 us ramp, the static phase error grew with VCTRL from 7 ps at
0.36 V to 17 ps at 0.47 V and 30 ps at 0.533 V, where PHOK (30 ps window at ff_cold) failed and
LOCK fell, 370 ns after VCTRL had crossed the threshold at 0.525 V and before the dwell ended. A
recalibration followed. The main pump's UP source weakens near the top at the small TRIM of this
corner (3). With the 40 us ramp the dwell ends first, and three steps kept VCTRL at or below
0.531 V. Real drift is far slower, but the threshold sits only about 10 mV under the VCTRL where
LOCK is lost at ff_cold.

## Tests

The logic tests (tests/rtl, real-number model with model/params_tt.txt) cover the band step with
drift_slow and drift_fast (20% either way over 4000 cycles, held and back), window_pulse (a flag
of 120 cycles moves nothing, one of 148 steps once), band_limit_top and band_limit_bottom, and
no_step. With the other 29 cases they all passed (`bash tests/rtl/run.sh` on the tree of commit
3fe3801, 35 cases, 153 s at two at a time). In drift_slow the band went from 8 to 11 and back to
9, LOCK returning within 112 cycles of each step, and in drift_fast from 8 to 5 and back to 7.
The way back ends one band from the start because each step is taken at a threshold, not at VMID.

## Drift runs

Model figures, each from one standalone run of `python3 benches/model.py --corner CORNER --params
FILE` on the tree of commit 8708c80 (40 us ramps), with model/params_tt.txt at tt and, at ss_hot
and ff_cold, the parameter files of the loop benches of commit 7d5da50 (development files under
build/, without the window thresholds, so at 2/7 and 5/7 of vdd).

| corner | steps slowing, speeding | relock after a step (ns) | recalibrations | band_drift_margin_pct | margin while locked (%) | model wall time (min) |
|---|---|---|---|---|---|---|
| tt | 3, 3 | 420 to 452 | 0 | 9.76 | 9.78 | 1.23 |
| ss_hot | 3, 3 | 448 to 488 | 0 | -3.98 | 6.13 | 1.32 |
| ff_cold | 3, 2 | 388 to 488 | 0 | 12.4 | 12.4 | 1.09 |

The same runs at tt with FORCE.NO_STEP (`+no_step=1`, 20 us ramps, the logic and model of commit
1e6bef3) left the window,
VCTRL reaching 0.627 V and 0.052 V (margins of -19% and -24%), and recalibrated.
