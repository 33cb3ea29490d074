# Random jitter from the V-to-I and the ring reference

Symptom: the first run of the noise bench (bench noise at tt, schematic, commit 3ad2d97) estimated
9.78 ps of random jitter from 10 kHz to 125 MHz, against the specification's 4 ps at typical. The
ring's own devices gave 1.43 ps and sat at -81.4 dBc/Hz at 1 MHz free-running, as planned. The
V-to-I gave 7.97 ps (-65.4 dBc/Hz at 1 MHz free-running) and the bias 5.43 ps (-61.9 dBc/Hz),
where the plan had budgeted -90 dBc/Hz or better for each.

| device | jitter alone (fs), first cut |
|---|---|
| NRI, the V-to-I's IRING diode (4 fins, 40 nm, 9.3 uA) | 5090 |
| NIR, the bias's IRING output (12 fins, 100 nm) | 4794 |
| NRM, the 3x IRING mirror | 2958 |
| NUM, NND, NUP (VSN path) | 2805, 2706, 2560 |
| RF, the 13 MOhm filter resistor | 2373 |

Cause: the whole ring current is copied from a 9.3 uA reference through mirrors that run at a
gm/Id of about 18 (weak inversion), and the VSN and VSP diodes were a sixteenth of the ring's
starving devices. The relative current noise of a mirror device goes as (gm/Id) / I, so the ring
saw the noise of a 9.3 uA branch scaled up sixteen times. The filter on IRING (13 MOhm, 0.25 pF)
only helps for the noise that enters before NIR, and its own resistor noise reached IRING as
(gm/Id) of NIR times the filtered voltage.

## Attempts

Each attempt ran the noise bench at tt on a working copy (the first two not committed); the ring
and the loop stay as they were.

| attempt | rj_ps | ring | v2i | bias | pump | filter |
|---|---|---|---|---|---|---|
| first cut (commit 3ad2d97) | 9.78 | 1.43 | 7.97 | 5.43 | 0.61 | 0.49 |
| V-to-I and NIR 8 times wider, NRI and NRM 16 and 48 fins at 60 nm, filter 3.25 MOhm and 2 pF | 3.72 | 1.50 | 2.64 | 1.99 | 0.61 | 0.50 |
| the same at 12 times (commit fa46f6e) | 3.23 | 1.50 | 2.15 | 1.72 | 0.61 | 0.50 |

A 12 times V-to-I with NRI and NRM at 80 nm (gm/Id about 9.5) gave a little less noise, but the
ring reference's operating point at ss models and -40 C did not converge, so 60 nm was kept
(gm/Id about 12).

The 12 times copy of commit fa46f6e failed the ring bench at tt: every band read too few edges
in its windows. The filter capacitor, eight times larger, was still being pulled down from VDD
by the 6 uA pump-side diode when the enable short opened, so IRING came up at a fraction of its
value and settled with the 6.5 us filter time constant. At low VCTRL the V-to-I's subtracting
branch then took all of the reduced reference, and VSN fell to about 20 mV, stopping the ring.
The noise bench did not see it, because it starts from an operating point.

The fix below gave 3.13 ps at tt (bench noise at tt, commit a5bc165, doc/noise.md).

## Fix

- V-to-I: every device 12 times wider, RN and RP 12 times smaller, so every current is 12 times
  larger at the same current density; NRI and NRM at 60 nm (24 and 72 fins). The VSN and VSP
  diodes are now three quarters of the ring's starving devices instead of a sixteenth.
- Bias: NIR 148 fins (about 111 uA, the first cut's 9.3 uA for each V-to-I unit); RF 3.25 MOhm
  and CF 2 pF (24 kHz), which lowers RF's noise on IRING four times; the pump-side diode (NRPQ,
  64 fins) and its driver (NRQ2, 128 fins) carry 16 times the core current so that CF charges
  within the enable short; the short switches are 16 fins.
- The stand-in IRING diodes of the characterisation and pfdcp benches follow NRI.

With the fix, a start from zero supplies (band 8, VCTRL 0.15 V) settles within 1% by 40 ns at tt
and by 30 ns at ff_cold, and reads 4.14 GHz at tt against 4.19 GHz for the first cut. IRING is
111.1, 111.2 and 110.7 uA at -40, 25 and 125 C at tt. In the ring bench's reference deck (VCTRL
at mid supply) the bias and the V-to-I together draw 1.25 mA at tt (about 0.87 mW), against
0.17 mA before; the analog top stays far below the specification's 20 mW.

The ring bench at tt on the netlists of commit 9e074ea (5.2 minutes) gave fmin 2.624 GHz, fmax
8.898 GHz, band overlap 10.21% and reach margin 3.00%, against 2.669, 8.941, 10.03 and 2.83 for the
first cut, with IRING 111.1, 111.2 and 110.7 uA at -40, 25 and 125 C, supply pushing 6.26 GHz/V,
and 720 uW in the V-to-I, 150 uW in the bias and 292 uW in the ring. The ring bench at the other
corners and crossings, the characterisation, the model and the loop have not been run on the new
netlists; their figures in the project come from the first cut's V-to-I.
