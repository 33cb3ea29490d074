# Range and band overlap under threshold mismatch

Symptom: with 15 mV sigma on every device instance of the bias, the V-to-I, the ring stages and
the buffer, the seeded ring bench (benches/ring_seeds.py) misses its rows at every corner. The
nominal netlist keeps about 14 % above 6.0 GHz at ss_hot (band 15 at vdd - 0.15 V) and 10 % below
4.0 GHz at ff_cold (band 0 at 0.15 V), while the seeds move those points by 18 to 54 % (one sigma).
Seeded ring bench of the sign-off run of 0364b33 (netlists of f837540), schematic, 20 seeds:

| corner | fmin, worst seed (GHz) | fmax, worst seed (GHz) | least overlap (%) | seeds outside (fmin, fmax, overlap) | band 0 at 0.15 V, sigma | band 15 at vdd - 0.15 V, sigma |
|---|---|---|---|---|---|---|
| tt | 4.340 | 5.564 | -1119 | 6, 2, 10 | 50.4 % | 23.2 % |
| ss_hot | 2.766 | 4.234 | -898 | 0, 5, 11 | 41.1 % | 18.1 % |
| ff_cold | 7.032 | 7.441 | -4.60 | 10, 0, 9 | 54.2 % | 25.6 % |

In seed 4 at tt and ss_hot the ring stops in band 15 at VCTRL = 0.15 V while band 0 still runs;
the overlap figures of -1119 and -898 % come from that window's frequency bound. We have not
analysed that case further. Among running bands the overlap goes negative between bands 12 and 15
of the seeds that run fast.

## Cause

We put +15 mV on one device at a time and read band 15 at vdd - 0.15 V and band 0 at 0.15 V at
ss_hot (scratch transients of the cut-down deck of the seeded bench, schematic, netlists of
f837540). The largest shifts, in percent of frequency:

| block | device | band 15, top | band 0, bottom |
|---|---|---|---|
| bias | NRP2 (core PMOS diode, 2 fins) | -11.6 | below the window |
| bias | NRD (triode gate diode) | -10.0 | -25.9 |
| bias | NRQ1 (output stage NMOS diode) | -8.1 | below the window |
| bias | NRQ2 | +6.4 | +17.7 |
| bias | NRR (1-fin triode device) | +6.0 | +16.5 |
| bias | NRN1 | -5.5 | -14.4 |
| v2i | NRI, NRM, NUP, NUM | 3.6 to 4.0 each | 9.7 to 10.7 each |
| v2i | NND (VSN diode) | -4.0 | -8.6 |
| ring stage | NNS, NPS, NN (each of three stages) | 2.1 to 2.4 | 1.6 to 4.6 |

Their root sum of squares is 25 % at the top. Three things add up:

- IRING comes from UT ln 7.6 (about 53 mV) across a triode device whose gate is a 2-fin diode. A
  15 mV offset on any device of that core is a large part of the 53 mV or of the triode device's
  overdrive. With the bias alone seeded, IRING spreads 50.7 % (one sigma, 20 seeds, ss_hot,
  operating points), from 0.27 to 2.76 times nominal.
- Every mirror on the way to the ring (the output stage, NRI to NRM, NUP to NUM, the VSN and VSP
  diodes) is a single instance in weak or moderate inversion, where 15 mV moves the current by
  roughly 40 %.
- At the bottom of the control window the ring is harder starved, so its frequency follows the
  current almost one for one, and the removal branch of the V-to-I is subtracted from 3 x IRING.
  A shift at band 0 and 0.15 V is 2 to 3 times the shift at band 15 and vdd - 0.15 V.

## Attempts

Every attempt is a scratch run of the cut-down deck at the two end points (band 15 at
vdd - 0.15 V, band 0 at 0.15 V) with 20 seeds, 15 mV on every device instance of the bias, the
V-to-I, each ring stage and the buffer, schematic. The draws are not the sign-off bench's, so the
worst seeds differ from those of signoff/pending.

| netlist | ss_hot band 15, worst (sigma) | ss_hot band 0, worst (sigma) | ff_cold band 15, worst (sigma) | ff_cold band 0, worst (sigma) |
|---|---|---|---|---|
| f837540 as drawn | 4.62 GHz (15.5 %) | 2.78 GHz (22.5 %) | 7.56 GHz (24.7 %) | 7.06 GHz (41.7 %) |
| 1: V-to-I and ring devices as parallel instances | 4.35 GHz (14.0 %) | 2.74 GHz (18.5 %) | 6.96 GHz (21.8 %) | 7.12 GHz (39.6 %) |
| 2: as 1, and the bias's reference eight times wider | 6.00 GHz (5.7 %) | 2.40 GHz (13.3 %) | 9.58 GHz (9.8 %) | 4.95 GHz (21.5 %) |
| 3: as 2, with twice the instances of 1 | 6.22 GHz (4.8 %) | 2.28 GHz (13.1 %) | 9.65 GHz (8.5 %) | 4.89 GHz (21.7 %) |
| 4: as 1, with IRING from a supply-fraction regulator | 6.49 GHz (2.9 %) | 2.05 GHz (6.0 %) | 11.27 GHz (5.0 %) | 4.28 GHz (9.7 %) |

1. The V-to-I's mirrors and diodes and the ring stages' starving and inverter devices were written
   as parallel instances of the same total fins (NRM as 24, NUP and NUM as 16, NND, NNG and NPD as
   12, NRI, NDN and NDM as 8, NPS and NNS as 8, NP and NN as 4), which leaves the nominal netlist
   unchanged. With only those two blocks seeded the spread at ss_hot fell from 8.1 to 3.4 % at the
   top and from 16.0 to 7.7 % at the bottom, but the bias still set the spread. The V-to-I grew
   from 11 to 118 devices and the cut-down deck ran 2.3 times longer.
2. The ring reference core was widened eight times by parallel copies (every core device as 8 to
   16 instances, the node voltages unchanged) and the output stage written as 16 to 37 instances.
   IRING's spread with the bias alone seeded fell from 50.7 to 21.0 % at ss_hot (0.70 to 1.44
   times nominal). The top at ss_hot reached the limit, and the bottom at ff_cold stayed 24 % above
   it. The bias grew from 39 to 285 devices.
3. With twice the instances of attempt 1 (V-to-I 290 devices, ring 76) nothing moved at ff_cold,
   because the reference's 21 % spread is what is left there.
4. IRING came from 0.3 of the supply across a 1.887 kOhm resistor in series with it: an rvt NMOS
   input pair (16 instances a side) and a degenerated PMOS load (8 a side) hold the resistor's far
   end at 0.7 of the supply through a 128-fin slvt pass device, whose gate is filtered by the
   3.25 MOhm, 2 pF filter inside the loop. The pump currents kept the old core. With the bias
   alone seeded IRING spread 3.5 % at ss_hot and 3.0 % at ff_cold (0.92 to 1.05 and 0.95 to 1.09
   times nominal), and the top of the range held in every seed at ss_hot. The nominal IRING was
   112.0, 85.8 and 148.0 uA at tt, ss_hot and ff_cold against 111.3, 85.3 and 141.7 uA today, so
   the bottom of the range at ff_cold moves about 3 % up before any mismatch, and the seeds still
   miss there by up to 7 %.

None of the four was kept. Attempts 2 and 3 would add about 500 devices to every transistor bench,
against roughly 600 in the whole loop today, and still miss the bottom of the range by about a
quarter at ff_cold. Attempt 4 fixes the reference, but alone it leaves the bottom at ff_cold out of
reach and costs that corner 3 % of its nominal margin.

## The bottom of the range at ff_cold

With a good reference the V-to-I and the ring set the spread at ff_cold, band 0 and 0.15 V. The
same one-device runs there (netlists of f837540, schematic) give, in percent of frequency for
+15 mV:

| device | shift |
|---|---|
| NRI, NRM, NUP, NUM (the path of 3 x IRING to VSN) | -18.3, +18.0, -19.6, +19.8 |
| NND (VSN diode) | -13.1 |
| NPD, NNG (VSP) | -7.1, +5.7 |
| NDN (removal mirror) | +6.8 |
| NNS, NPS (one stage's starving devices) | +6.8, +6.3 |

At -40 C the starving devices and the mirrors sit in weak inversion, where 15 mV moves a current
by about half, and the hardest-starved band follows its current almost one for one. Writing these
devices out as enough instances to reach a few percent would take several hundred instances in
the ring stages alone.

## What it takes

The figures above say where the spread has to go:

- IRING must not rest on a 53 mV difference. A reference whose current is a large voltage over a
  resistor, in series with IRING so that no mirror copies it, leaves the amplifier's offset over
  a few hundred millivolts.
- The V-to-I's removal branch should scale with IRING, so that the bottom of the window is a
  ratio of IRING and not a difference of two unrelated currents.
- Mirrors on the way need resistive degeneration where the 0.7 V supply allows it, since writing
  them out as more instances costs run time in every bench.

These change the reference's temperature and supply behaviour and the tuning gain, so every row
has to be run again with them.
