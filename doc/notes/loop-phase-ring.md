# Settling run with the ring in phase

The loop bench's settling run (benches/loop_settling.sp) has every block but the ring and the
dividers on transistors. Its ring used to be a digital oscillator (d_osc) that followed the ring
curve fitted at the corner, and the co-simulated logic divided its edges with behavioural
dividers. An edge every 100 ps went into the logic, and a maximum step above 5 ps moved the
divider by whole ring periods (loop-step.md), which made the settling run the sign-off run's
longest path (54 CPU minutes alone at tt in loop-step.md, 30.5 beside one other simulator
for the run below).

The ring is now modelled in phase. Two integrators count ring cycles at the frequency that the
fitted curve gives for the logic's band and for VSN:

- the ring's phase runs from the start and never stops, and CLK8 is a square wave of it over
  eight cycles;
- the divider's count is held by DIV_RST at its restart value, and DIV is a square wave of it over
  N = 20 cycles that stays low until the count first wraps.

The curve is that of the d_osc: the oscillating points of the characterisation, VSN against
frequency, linear between points and beyond the ends, so the gain is the same. Where the d_osc had
the curve of the start band only, the phase ring decodes BAND0 to BAND3 and uses the curve of the
band that the logic drives (every band that oscillates at two control points or more). In the
loop bench the logic starts from a forced band, so both use the same curve until the logic moves
the band.

Each edge is a smooth tanh step of 0.1 ring cycle (20 ps at 5 GHz) from 10 to 90 %, centred where
the integrator, less the divider's delay times the frequency, crosses a whole count. The delay and
the restart latency are those of the divider characterised at the corner (div_delay_s,
div_restart_edges), as they were for the behavioural dividers. With a free-running ring the restart
edge falls anywhere in the ring period after release; the count is held at N - restart + 0.5, the
middle of that period, which is also what release_time assumes for the transistor run. The logic
now sees only CLK8 (and REF), and DIV goes to the transistor PFD alone.

DIV's own load is a few fF, whose charge is below ngspice's chgtol, so the truncation-error control
would let a step run across its edge. A 1 pF capacitor on DIV's source makes it shorten the step
there, to about 2 ps across the edge. With 1 nF the tails of each edge were resolved in 2 ps steps
as well, about 30 time points an edge against about 10. CLK8 had the same capacitor at first (see
below) and now has none, so the logic sees its edges to one step.

## Edge timing

A known-answer run of the ring alone (tests/test_loop_bench.py, PhaseRingTest) ramps VSN so that
the frequency rises from 6.45 to 7.45 GHz over 60 ns at a 20 ps maximum step, and compares the
edges with the crossings of the exactly integrated phase. DIV edges carry a fixed offset of about
1.6 ps (0.011 cycle), which is the release: the count is integrated across DIV_RST's 25 ps fall at
the step of that moment. This is a constant phase that the loop removes like any other, and much
smaller than the up to one ring period of the d_osc. From one DIV edge to the next the timing
follows the phase to within 0.13 ps. CLK8 edges fall within one step (up to 20 ps there) of their
crossings; with the 1 pF capacitor they had been within 0.1 ps.

The same test found a fault of the first deck: the gate that holds DIV low until the first wrap
was written `- {ratio-2}` in the B source, and ngspice puts a brace expression into a B source
without brackets, so it read `- ratio - 2`. The gate then opened at a count of 22 instead of 18,
and the first DIV edge after release came on the gate's ramp about 2.5 ring cycles late. The gate's
count is now a parameter of its own. Only the first edge after each release was affected.

## Maximum step

With the ring in phase, the limit on the step is no longer the ring. Short settling decks of this
design at tt (schematic) stalled on a collapsed time step at 20 ps (gear at 33.08 ns, trap at
13.08 ns) and at 15 ps (gear at 23.09 ns), each 75 to 86 ps after a rising REF edge while the logic
was still in reset, also with 100 Newton iterations a time point (itl4). The nodes that switch
there are the PFD's phase-OK window and its flip-flop with a keeper, which the transistor run also
steps through at 5 ps. At 10 ps the same deck ran through, so the settling run now starts at gear
and 10 ps, with 7 ps, 5 ps, trap at 5 ps and 4 ps behind it for a stall.

Later runs stalled at 10 ps part way through: at ff_cold at 1.39 us in the sign-off runs of
78adbea and 6039e9c, and at tt at 2.30 us of 2.8 with the starved ring (loop bench on commit
2d00591, schematic), each costing the run's time up to the stall. Every corner now starts at 7 ps,
which ran through in every case where 10 ps stalled, with 5 ps, trap at 5 ps and 4 ps behind it.

With the starved ring backed out, the settling runs at tt and ss_hot ran through at 10 ps again
(scratch loop benches on commit f535dc1, 21.7 minutes each beside their transistor runs, every
loop row met), while a scratch settling run at ff_cold on commit 2e20636 stalled at 10 ps at
0.45 us and ran on at 7 ps. So the ladder now starts at 10 ps at the typical and slow processes
and at 7 ps at the fast one, which saves about 20 CPU minutes at each of tt and ss_hot against a
7 ps start and keeps a stalled 10 ps run off the fast corner.

## Agreement with the d_osc ring

The phase ring should give the same acquisition as the d_osc ring, and the two settling runs at tt
are compared with these tolerances, set before either run had finished:

| figure | tolerance | reason |
|---|---|---|
| settling_band | equal | the logic starts from the forced band |
| settling_cal_fail | equal (0) | |
| settling_trim | 1 code | TRIM comes from the gain counted on CLK8 in half periods; CLK8's phase against REF differs between the two rings, which can move a count by one |
| handoff_us | 0.016 us (4 REF cycles) | the same sequence hands off on the same REF cycle give or take a burst cycle; one check window more or less would move it by 64 cycles (0.256 us) |
| acquisition_lock_error_ps | 1.1 ps | the d_osc records at tt give 0.0014 to 1.03 ps depending only on where the record ends (loop-settling-length.md), so its own floor is about 1 ps |
| settling_vctrl_v | 2 mV | in lock both rings run at 5 GHz on the same curve; 2 mV is about 0.1 % of frequency at tt, where a wrong band or curve would be several per cent |

## Results at tt

Both runs are the loop bench's settling run at tt from the schematic, on this machine beside one
other simulator, from the same characterisation (band 9, divider restart 15 edges, delay 73.6 ps):
the d_osc ring from a clean export of commit 4cd89cf (`benches/loop.py --corner tt --only
settling`), and the phase ring from commit d50ae31, whose settling run was started on the
parameters that the first run's characterisation wrote.

| figure | d_osc ring, 4cd89cf | phase ring, d50ae31 | difference | tolerance |
|---|---|---|---|---|
| settling_band | 9 | 9 | 0 | equal |
| settling_cal_fail | 0 | 0 | 0 | equal |
| settling_trim | 11 | 11 | 0 | 1 code |
| handoff_us | 2.05304 | 2.05304 | 0 | 0.016 |
| acquisition_lock_error_ps | 0.0014 | 1.074 | 1.07 | 1.1 |
| settling_vctrl_v | 0.330141 | 0.330095 | 0.05 mV | 2 mV |
| numerics | gear, 5 ps | gear, 10 ps | | |
| time points | 515,501 | 260,753 | | |
| wall, settling run | 31.0 min | 17.6 min | | |
| CPU, settling run | about 30.5 min | 17.5 min | | |

Every figure is within its tolerance, and the sequence ran the same: the same TRIM, hand-off on the
same REF edge, and the same settled VCTRL to 0.05 mV. The lock errors differ by 1.07 ps, inside the
1.1 ps allowed but not by much, and neither number measures the loop itself:

- The d_osc record moves in steps of 0.5 to 1.5 ps and sits at -1.25 ps for the last 40 cycles.
  DIV came out of the logic, whose time resolution is 1 ps, so that record is quantised, and its
  0.0014 ps only says that the last 16 values fell on the same step.
- The phase-ring record is smooth and settles to 1.92 ps, then drops to 0.7 ps over three cycles
  six cycles before the end and recovers from there. VCTRL steps by 0.07 mV at that moment, the
  REF edge on which LOCK rises. LOCK drives nothing in the loop, but its output ramp adds time
  points during the PFD's pulse, and the charge on C2 moves by about 14 aC. That is well inside
  ngspice's tolerance on VCTRL (reltol, 0.33 mV), and the loop turns it into about 1 ps of phase. The same step of VCTRL came at hand-off plus 400 ns in the phase-ring run at
  ss_hot, and once more near its end where no logic output moved, with the pattern of small steps
  around the DIV edge changing by one step.

So in this bench the acquisition lock error is resolved to about 1 ps with either ring, a tenth of
the specification's 10 ps. The first phase-ring run (commit 51f2cda, with the gate fault above and
an edge capacitor on CLK8) gave the same band, TRIM and hand-off, 0.330092 V and 1.080 ps, at
323,033 time points and 26.4 minutes; the capacitor on CLK8 cost a fifth of the run's points.

The same tt run with LOCK left in the logic (its output not turned into a node, from the deck of
d50ae31 edited for this one run) gave 0.024 ps, with every other figure as in the table above
(VCTRL 0.330092 V) in 17.5 minutes. That confirms the step at LOCK as the source of the 1.07 ps.
The bench keeps LOCK as a node, as it had with the d_osc, since the corner runs below were made
that way; keeping LOCK in the logic would take about 1 ps of numerical noise out of the tt figure.

## Other corners

The phase-ring settling run of commit d50ae31 at the other two corners, each through the loop
bench's own steps (characterisation on one simulator, the model's cold start, the settling run),
one beside the tt run and one after it. The d_osc column is the sign-off run of a6827b7 for the
lock error, and loop-settling-length.md for hand-off.

| figure | ss_hot, phase ring | ss_hot, d_osc | ff_cold, phase ring | ff_cold, d_osc |
|---|---|---|---|---|
| settling_band | 13 | | 3 | |
| settling_trim | 24 | | 6 | |
| handoff_us | 2.05304 | 2.053 | 2.06104 | 2.061 |
| acquisition_lock_error_ps | 0.685 | 1.008 | 0.031 | 0.766 |
| settling_vctrl_v | 0.277607 | | 0.405808 | |
| numerics | gear, 10 ps | gear, 5 ps | gear, 7 ps (10 ps stalled) | gear, 5 ps |
| time points | 260,659 | | 365,629 (at 7 ps) | |
| wall, settling run | 17.9 min | | 33.2 min (9.7 at 10 ps, then 23.5) | |
| CPU, settling run | about 18 min | | about 33 min | |

At ss_hot the phase-ring record shows the same steps of VCTRL as at tt, one on the REF edge where
LOCK rises (hand-off plus 344 ns) and one 12 ns before the end with no logic output moving.

At ff_cold the first setting of the ladder, gear at 10 ps, stalled at 1.393 us, 60 ps after a REF
edge and before hand-off, after 9.7 minutes, and the run was repeated at 7 ps, which ran through.
Band and hand-off agree with the d_osc runs; the d_osc TRIM at ff_cold was recorded only at 7 ps
(4, loop-step.md). The ladder kept 10 ps first at the time, since it saved a quarter of the run at
tt and ss_hot; it now starts at 7 ps (Maximum step, above). The settling run is
no longer the loop bench's longer run either way: the transistor run took 30 to 33 CPU minutes
alone at 5 ps (loop-step.md).

## Decks

The loop bench's two decks are plain ngspice decks, benches/loop_settling.sp and
benches/loop_transistor.sp. The script fills in the values marked between at signs (the corner's
includes, the codes, the reference points, the numerics, the probes) and fails on a marker with no
value or a value with no marker; benches/loop.py only sets these, runs and measures. The
transistor deck was checked against the one that loop.py wrote before (commit 4cd89cf) for the same
start (band 9, TRIM 37, the release of a 15-edge, 73.6 ps divider) at the first two settings of its
ladder: after dropping the title, comments and blank lines, writing each `{k*vdd}` and `{vdd}` as
its value at tt and each source tree as one name, the two are the same 64 lines in the same
order. The transistor run was not repeated.
