# Bias: ring reference current and its filter

The ring reference is a resistor-free loop. A beta-multiplier pair in weak inversion
(16 and 122 fins) puts about UT ln 7.6 across a triode device, whose gate overdrive comes from a
saturated diode in a third branch carrying the same current. With matched devices the current
would go as mu Cox UT^2 and not depend on the threshold voltage. In practice the diode's flavour
and size set its temperature slope. The diode is now rvt, 2 fins at 20 nm beside a stack of three
1-fin gates at 20 nm, which makes the current flat over temperature from devices that can be
drawn (items 4 and 6). The pump currents come from the same loop since item 5. The reference's
spread with threshold mismatch is far larger than its drift over temperature and is still open
(item 7).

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
4. Symptom: IRING moved 0.77 to 1.33 times its 25 C value from -40 to 125 C at tt (7.24, 9.36
   and 12.46 uA), so the ring crossings missed the range (notes/ring-crossings.md) and a fixed
   band drifted by about 0.14% a degree (notes/ring-drift.md). Cause: the triode device (lvt,
   20 nm) and its diode (lvt, 60 nm) have different thresholds, and with this loop the current
   rose about in proportion to UT ln 8. Fix: we swept the diode alone, with the bias, a 4-fin
   40 nm diode as IRING's load and the other devices as drawn (operating points at tt, 0.70 V,
   8-fin output device). IRING at -40, 25 and 125 C:

   | diode NRD | IRING (uA) | note |
   |---|---|---|
   | lvt, 1 fin, 60 nm (as it was) | 7.24, 9.36, 12.46 | |
   | lvt, 1 fin, 80 nm | 9.12, 11.42, 14.48 | |
   | lvt, 1 fin, 20 nm | 4.37, 3.80, 3.60 | held up by the start-up device |
   | lvt, 1 fin, 26 nm | 3.65, 3.21, 3.80 | held up by the start-up device |
   | lvt, 2 fins, 20 to 48 nm | falls 19 to 22% | held up by the start-up device |
   | rvt, 1 fin, 20 nm | 9.62, 10.81, 12.58 | |
   | rvt, 2 fins, 20 nm | 6.73, 6.99, 7.38 | |
   | rvt, 3 fins, 20 nm | 5.30, 5.04, 4.60 | |
   | rvt, 3 fins, 24 nm | 5.88, 5.83, 5.71 | |
   | rvt, 3 fins, 28 nm | 6.33, 6.44, 6.58 | |
   | rvt, 3 fins, 26 nm (taken) | 6.11, 6.15, 6.17 | |
   | rvt, 2 fins at 20 nm beside 1 fin at 60 nm | 6.08, 6.11, 6.11 | |

   A short lvt diode looked like a sign change of the slope, but the loop has no operating point
   of its own there. The start-up device stayed half on (its gate RST at 0.16 to 0.26 V instead
   of 0.02 V), and with it removed the loop fell to 0.01 to 0.3 uA. The rvt points we checked (1 fin at
   20 and 60 nm, 2 and 3 fins at 20 nm, and 3 fins at 26 nm) have RST below 0.06 V. We took the single rvt diode of 3 fins at 26 nm, and the output device went from
   8 to 12 fins to bring IRING back to about 9.2 uA. The core branch current fell from 4.6 to
   2.9 uA, so the bias block takes 56.5 uW at tt in the ring bench (63.0 uW before).

   IRING from the ring bench's own operating points (at the corner's process and supply,
   commit 65d9c5f):

   | point | -40 C | 25 C | 125 C |
   |---|---|---|---|
   | tt, 0.70 V | 9.14 | 9.18 | 9.20 |
   | ss, 0.665 V (ss_hot) | 7.05 | 7.07 | 7.04 |
   | ff, 0.735 V (ff_cold) | 11.69 | 11.69 | 11.70 |
   | ff, 0.665 V (fast and hot crossing) | 10.74 | 10.75 | 10.72 |

   The current now follows the process alone (about mu Cox W/L of the kit's corners), 0.77 of tt
   at ss and 1.27 at ff. It also moves 0.85% for 1% of supply (0.68 to 0.72 V at tt). The core
   gives 0.46% of that and the three mirrors to IRING the rest. Longer mirrors (200 nm) and a
   longer pair (30 and 40 nm) did not change it.
5. Symptom: the pump currents came from the constant-gm core and rose from 8.34 to 13.04 uA
   (IBN) from -40 to 125 C at tt, while the ring's gain with the flat IRING barely moves, so a
   loop trimmed cold would run fast and short of phase margin when hot. Fix: IBN and IBP are
   mirrored from the ring reference and the constant-gm core is gone. IBP takes the output
   stage's NMOS diode (28 fins against its 8). IBN first took the filtered diode's gate, but
   that line carries the filter capacitor while the short is on and IBN reached only 89% of its
   value 18 ns after the enable at tt. It now has its own PMOS diode of 4 fins fed by an 8-fin
   copy of the output stage, and settles within 10 ns. Operating points into 2-fin 100 nm diodes
   (commit aa4ed75):

   | point | IBN at -40, 25, 125 C (uA) | IBP at -40, 25, 125 C (uA) |
   |---|---|---|
   | tt, 0.70 V, constant-gm core (before) | 8.34, 10.34, 13.04 | 8.19, 10.10, 12.42 |
   | tt, 0.70 V | 10.44, 10.44, 10.36 | 10.12, 10.01, 9.72 |
   | ss, 0.665 V | 8.02, 7.99, 7.87 | 7.80, 7.69, 7.39 |
   | ff, 0.735 V | 13.40, 13.34, 13.25 | 12.94, 12.77, 12.43 |
   | ff, 0.665 V | 12.27, 12.20, 12.04 | 11.93, 11.75, 11.35 |

   At tt and 25 C they are within 1% of the old values. At ss_hot they are 22% lower than the
   constant-gm core gave and at ff_cold 26% higher, where its resistor had cancelled the process.
6. Symptom: the diode of item 4 (rvt, 3 fins, 26 nm) cannot be drawn. ASAP7 draws every gate at
   20 nm, and a longer channel only as a stack of 20 nm gates, so 26 nm has no layout, and the
   slope moves by about 1.7% a nanometre of length. Cause: the length was a tuning knob of the
   model. Fix: the slope is set by a mix of single gates and a stack, both rvt at 20 nm, and the
   stack is written out gate by gate so that the schematic simulates what is drawn. Scratch
   operating points at tt with the reference deck's loads (128-fin pair), IRING at -40, 25 and
   125 C:

   | diode NRD | IRING (uA) | slope, -40 to 125 C |
   |---|---|---|
   | rvt, 3 fins, 26 nm (as it was) | 111.1, 111.2, 110.7 | -0.4% |
   | rvt, 2 fins | 122.1, 126.1, 131.6 | +7.5% |
   | rvt, 3 fins | 96.5, 91.4, 83.1 | -14.6% |
   | rvt, 4 fins, two-gate stack | 128.3, 132.9, 138.4 | +7.6% |
   | rvt, 5 fins, two-gate stack | 113.9, 113.5, 111.2 | -2.4% |
   | rvt, 8 fins, three-gate stack | 111.9, 110.2, 105.6 | -5.7% |
   | rvt, 2 fins beside 1 fin in a two-gate stack | 108.9, 107.9, 105.7 | -3.0% |
   | rvt, 2 fins beside 1 fin in a three-gate stack (taken) | 113.2, 113.8, 113.9 | +0.6% |
   | rvt, 2 fins beside 1 fin in a four-gate stack | 115.4, 116.8, 118.2 | +2.4% |
   | rvt, 2 fins beside 2 fins in a five-gate stack | 111.8, 111.8, 111.0 | -0.8% |
   | rvt, 2 fins beside lvt, 1 fin | 93.7, 85.9, 85.5 | held up by the start-up device |
   | rvt, 3 fins beside lvt, 1 fin | 100.6, 94.0, 95.6 | held up by the start-up device |

   A fin ratio of rvt and lvt diodes left the start-up device half on (RST at 0.21 to 0.28 V),
   as the short lvt diodes of item 4 did. The five-gate stack drifted by 1.6% at ss_hot, and the
   three-gate stack by 0.6% or less at every corner, but it raised the core current by 2.3%. The
   pair's wide side went from 128 to 122 fins to take that back (113.8 to 111.3 uA at 25 C, tt).
   With the stack, an operating point from scratch at -40 C no longer converged at tt, so the
   reference deck now reaches -40 and 125 C by a temperature sweep from 25 C.

   Ring bench reference points (transistors, schematic), the old bias on the new deck and the
   bias of commit cd6fc44:

   | corner | IRING before (uA) | drift before | IRING after (uA) | drift after | change at 25 C |
   |---|---|---|---|---|---|
   | tt | 111.13, 111.22, 110.66 | 0.50% | 110.60, 111.27, 111.58 | 0.87% | +0.04% |
   | ss_hot | 85.51, 85.33, 84.34 | 1.37% | 85.33, 85.63, 85.34 | 0.35% | +0.35% |
   | ff_cold | 142.43, 142.00, 141.35 | 0.76% | 141.75, 142.14, 142.74 | 0.70% | +0.10% |

   The drift is the highest less the lowest of the three, over the 25 C value. IBN stays within
   0.8% over temperature at every corner (2.0% before at ss_hot) and IBP falls by 2.6 to 4.0%
   (4.0 to 5.3% before). Over a finer sweep at tt (-40, -20, 0, 25, 50, 85, 105 and 125 C, scratch
   operating points) IRING stays between 110.6 and 111.6 uA.

   The ring bench runs at the corner's own temperature, where IRING moved by +0.04% at tt, +1.19%
   at ss_hot (125 C) and -0.48% at ff_cold (-40 C). Ring bench before (commit c226ba3, whose
   circuits are those of 78adbea and which gave its sign-off figures again) and after (bias of
   commit cd6fc44), transistors, schematic, one run at a time:

   | corner | fmin_ghz | fmax_ghz | overlap_pct | reach_margin_pct | pushing (GHz/V) |
   |---|---|---|---|---|---|
   | tt, before | 2.624 | 8.898 | 10.21 | 3.00 | 6.26 |
   | tt, after | 2.625 | 8.898 | 10.19 | 2.98 | 6.36 |
   | ss_hot, before | 1.866 | 6.548 | 7.35 | 1.86 | 5.25 |
   | ss_hot, after | 1.881 | 6.569 | 7.05 | 1.74 | 5.39 |
   | ff_cold, before | 3.610 | 11.79 | 14.92 | 4.59 | 6.71 |
   | ff_cold, after | 3.595 | 11.76 | 14.98 | 4.65 | 6.77 |

   At ss_hot every band rose by 0.8% at the low end of the window and 0.4% at the high end, since
   the V-to-I's tuning current does not scale with IRING, so the overlap fell by 0.3 points.
7. Symptom: with threshold mismatch in the bias block (20 seeds, ring bench reference points),
   IRING at 25 C spreads with a standard deviation of 35.4% at tt, 36.7% at ss_hot and 33.6% at
   ff_cold, from 73% below the seeds' mean to 53% above it at tt. The old diode gave 38.0, 39.4
   and 36.0%, so the change of item 6 is not the cause. Over temperature a seed drifts by up to
   43% (seed 11 at ss_hot, 33% at tt). Cause: the loop's current hangs on the overdrive of a
   single 1-fin triode device. Moving one device's threshold by its own sigma (15 mV for a fin at
   20 nm, scaled by the square root of fins times length, scratch operating points at tt) moves
   IRING by:

   | device | IRING |
   |---|---|
   | NRR, triode, 1 fin | +26.2% |
   | NRD, diode, 2 fins | -18.6% |
   | NRP2, PMOS mirror diode, 2 fins at 100 nm | -12.6% |
   | NRN1, pair, 16 fins | -6.5% |
   | NRQ1 and NRP4, output stage | -5.7%, +5.7% |
   | NRP3 and NRP1, PMOS mirror | +4.4%, +2.9% |
   | NRN2, pair, 122 fins | +2.4% |
   | every other device | 1.5% or less |

   Their root sum square is 36.6%, as the seeds give. The ring's current is a copy of IRING, so
   its bands move with it. The ring bench with mismatch in the bias has not been run, and the
   sign-off runs carry none. Fix: open. Since the spread falls as the square root of a device's
   area, the triode device, the diode and the core mirror need about 50 times their area (fins
   and stacked gates) for a 5% spread, and the temperature null of item 6 has to be found again
   for them. A first step in scratch operating points at tt, a stack of four 4-fin gates in place
   of the triode device, cut that device's share from 26% to 6.8% and the root sum square to
   26.6%, but raised IRING by 3% and its drift over temperature to 2.0%.

   Second attempt, on a branch of its own (commit f7b7244, not in spice/): every device of the
   core and the output diode enlarged and written out as 20 nm gate stacks (the triode device 16
   fins in 16 gates, the diode 19 fins in 9, the PMOS mirror 20 fins in 25, the pair 256 and 1885
   fins). The seeded spread at 25 C fell to 4.27, 4.25 and 4.31% at tt, ss_hot and ff_cold, the
   drift over temperature stayed at 0.72 to 0.82%, IRING at 25 C moved by -0.1, +1.9 and -1.9%,
   and its supply share fell from about 0.9 to 0.55% for 1% of supply (ring bench reference
   points and scratch operating points, schematic). It was not taken, because the larger devices
   slow the reference's start: in scratch transients from a dead start (benches/ring_reference.sp,
   20 ps step) IRING was still 1.7% from its operating point 60 ns after the enable at tt, and
   36 ns after it stood 6.3% high at tt and 8.8% high at ss_hot, against 0.2% low and 4.2% low
   with the present reference. The ring bench's windows, the pushing window and the settling run
   all start within that time. The next step is a faster start (a start-up kick sized for the
   larger capacitance, or fewer stacked gates at the same area) and then the ring, loop and noise
   benches with it.

The bias block takes 48.9 uW at tt in the ring bench of commit 0b5e23d, with the currents it
delivers (63.0 uW before the fourth attempt, 56.0 uW after it with the constant-gm core still in
place). The 30 kOhm VMID divider alone takes 16 uW.
