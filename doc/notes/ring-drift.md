# Drift of one band over temperature and supply

## With the off-bank holds and the diode stack

With the off-bank holds (notes/ring-bank-hold.md) and the ring reference's 20 nm diode stack
(notes/bias-ring-reference.md, item 6), the study at commit 3fa70d3 (`benches/ring_drift.py --band
9`, tt model, transistors, schematic, 3 ps step) reads:

| temperature (C) | 0.665 V | 0.700 V | 0.735 V |
|---|---|---|---|
| -40 | 4.802 GHz (-6.84%) | 5.147 GHz (-0.14%) | 5.461 GHz (+5.96%) |
| 25 | 4.828 GHz (-6.34%) | 5.154 GHz (0) | 5.449 GHz (+5.72%) |
| 125 | 4.890 GHz (-5.12%) | 5.183 GHz (+0.57%) | 5.451 GHz (+5.75%) |

At 0.70 V temperature moves the band by less than 0.6% (1.7 points at 0.665 V), and the supply
sets the drift, -6.8% to +6.0%. The model bench ramps the ring by those two extremes.

A harder-starved ring, since backed out for its jitter (notes/ring-supply-pushing.md), gave
-7.73% (-40 C, 0.665 V) to +5.51% (125 C, 0.735 V) at commit 2d00591: less from the supply, but
-2.0% to +2.2% from temperature, and with it the model bench at tt stepped the band at the
measured drift (band_drift_margin -0.83%).

## With the flat reference

After the ring reference was made flat (notes/bias-ring-reference.md) and the ring resized
(notes/ring-junctions.md), the same study at commit aa4ed75 (`benches/ring_drift.py --band 9`,
tt model, transistors, schematic, 3 ps step) reads:

| temperature (C) | 0.665 V | 0.700 V | 0.735 V |
|---|---|---|---|
| -40 | 4.757 GHz (-6.21%) | 5.080 GHz (+0.16%) | 5.373 GHz (+5.94%) |
| 25 | 4.767 GHz (-6.01%) | 5.072 GHz (0) | 5.345 GHz (+5.39%) |
| 125 | 4.817 GHz (-5.03%) | 5.089 GHz (+0.34%) | 5.335 GHz (+5.18%) |

Temperature alone now moves the band by less than 0.4%, and the supply sets the whole drift,
-6.2% to +5.9% over 5% either way (8.3 GHz/V at 25 C over the full step, against 6.2 GHz/V that
the ring bench measures for band 8 over 10 mV either way). The reach rule's 0.8% still covers
none of it, so the loop keeps needing the window detector's band step for a supply move of a few
percent, but no longer for temperature.

## Before: the first reference

We held band 9 at VCTRL = vdd/2 on the tt model and moved the temperature and the supply, with the
ring bench's chain (bias enabled through 1 kOhm, V-to-I, ring, buffer, output buffer into 20 fF,
the divider and prescaler inputs as 1 fF), measured at CLKOUT 53 to 58 ns after the enable
(`benches/ring_drift.py --band 9`, transistors, schematic, 3 ps step).

| temperature (C) | vdd (V) | f (GHz) | drift from 25 C, 0.70 V |
|---|---|---|---|
| -40 | 0.665 | 4.277 | -20.1% |
| -40 | 0.700 | 4.541 | -15.2% |
| -40 | 0.735 | 4.780 | -10.7% |
| 25 | 0.665 | 5.017 | -6.3% |
| 25 | 0.700 | 5.352 | 0 |
| 25 | 0.735 | 5.659 | +5.7% |
| 125 | 0.665 | 5.680 | +6.1% |
| 125 | 0.700 | 6.077 | +13.6% |
| 125 | 0.735 | 6.450 | +20.5% |

The band moves by about 0.14% per degree and by about 1.2% per percent of supply. The reach
rule's 0.8% allowance is one count of the band search, so it covers none of this: a band chosen
at one temperature is off by more than its whole reach (about 10% each way at tt) after a swing
of about 70 C, and the loop then needs a new band search (the recalibration that a count 3 or
more off starts) rather than more reach.

The cause is the ring reference. Its current was meant to go as mu UT^2 (about T^0.5), but in the
sizing used its pair is in moderate inversion, and IRING measured 0.77 times its 25 C value at
-40 C and 1.33 times at 125 C (tt model, operating point, notes/ring-crossings.md). The ring
follows about half of that. The same slope is what lets the three sign-off corners pass (slow
silicon is hot, fast silicon cold), and it makes the crossings fail, as recorded in
notes/ring-crossings.md.
