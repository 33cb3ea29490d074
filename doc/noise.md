# Noise budget and random jitter

The specification bounds random jitter at 4 ps rms from 10 kHz to 125 MHz at typical, and has it
printed at the other corners. ngspice has no periodic noise analysis and its devices are silent in
transient, so the figure is an estimate from simulated sensitivities and device noise: the ring's
impulse sensitivity function (ISF) from charge kicks in a transient, device noise from .noise at
frozen points of the ring's cycle, and the loop's transfer functions from the blocks' measured
parameters. The noise bench (benches/noise.py) does all of it at one corner in about 4 minutes of
one core, and every figure on this page comes from the schematic netlists.

## How the bench works

The locked point comes first. A transient steps the ring through its sixteen bands with VCTRL held
at VMID, as the band search leaves it, and the band nearest 5 GHz (N = 20 at 250 MHz) is kept. A
second transient sweeps VCTRL from 0.08 V to vdd - 0.08 V in that band (past the control window,
because the logic's gain bursts swing that far at ff_cold) and gives the VCTRL of 5 GHz and Kvco
there.

At that point a free-running transient gives the period, the charge that one stage node takes
from the supply each cycle, and the frequency's sensitivity to VSP and VSN (4 mV steps on sources
between the V-to-I and the ring's gates). A second, identical transient then puts 45 current
pulses of 2.5 ps into the stage nodes, 8 periods apart and from 8 ns on, after the period's drift
from the operating point has died away. Each node gets 15 of them at phases spread over the
cycle, each carrying 1% of the node's charge. A least-squares fit of the output's rising edges (a
slow drift, a polynomial of degree 4 in the edge number, plus one step for each kick, with the 3 edges after each kick left out while the
amplitude settles) gives each kick's phase shift, and the shift per unit charge against the
kick's phase is the ISF. A third transient puts a single and a double kick, 24 periods apart, at
each of the ISF's two peaks; the double kicks must move the phase 2 times as far as the single
ones within 15%, or the bench fails.

The device noise comes from 16 operating points spread over one cycle. In each, the three stage
nodes are held at the voltages that the free-running transient had there, and ngspice's .noise
gives, per device, the noise current into each held node and the noise of the ring's frequency
through VSP and VSN (a B source, K_VSP v(VSP) + K_VSN v(VSN)). An .ac run through the same output
from VCTRL must give back the tuning curve's Kvco within 20%, which checks the two sensitivities
(3.12 against 3.06 GHz/V at tt).
The .noise runs use ngspice's own sparse solver, since KLU gives wrong noise.

A ring device's phase noise is then, with g the ISF per unit charge at each operating point m,
F_m(f) the device's flicker current PSD there and W_m its white PSD (taken at 1 GHz),

S_phi(f) = [ (mean of g_m sqrt(F_m(f)))^2 + mean of g_m^2 W_m ] / (2 pi f)^2,

so flicker near the carrier is weighted by the ISF's mean taken with the noise's own modulation,
and white noise by the mean square of the two. The V-to-I's and the bias's devices act on the
frequency through VSP and VSN: S_phi = S_f / f^2, averaged over the 16 points.

The pump, the filter and the loop come last. The trim is the one that the logic would set
(round(60 N / G) - 8, with G the count move of the gain bursts, from the measured coarse current,
C1 and the tuning curve), and the pump's UP current is measured at that trim. The pump's noise
current comes from .noise with UP and DN both steered to VCTRL and the servo's DN gate and idle
node held where the idle pump leaves them, and it flows only during the reset overlap (measured
from the detector driving the pump), a share d of the cycle, so d^2 of its flicker and d of its
white noise remain. The filter's noise is its open-loop noise voltage on VCTRL. With
G(s) = Icp Kvco Z(s) / (s N), the oscillator's sources are multiplied by |1 / (1 + G)|^2 and the
VCTRL sources by |2 pi Kvco / (s (1 + G))|^2. Every source is integrated from 10 kHz to 125 MHz, as
a power law between the simulated frequencies, and rj = sqrt(integral of S_phi) / (2 pi 5 GHz).

The bench prints rj_ps and the jitter by source (rj_ring_ps, rj_v2i_ps, rj_bias_ps, rj_pump_ps,
rj_filter_ps), and writes phase_noise.csv (L(f) by source) and noise_by_device.csv (each device's
jitter alone) into its run folder. `scripts/plot_noise.py phase_noise.csv doc/plots/phase_noise.png`
makes the plot below.

## Budget at tt

Bench noise at tt, schematic, commit a5bc165 (4.3 minutes of one core on a loaded machine):

| source | rj (ps) | free-running L at 1 MHz (dBc/Hz) |
|---|---|---|
| ring devices | 1.45 | -81.3 |
| V-to-I | 2.10 | -76.7 |
| bias (through IRING, and through the pump's references) | 1.65 | -73.9 |
| pump | 0.61 | |
| loop filter | 0.49 | |
| total, root sum of squares | 3.13 | |

The locked point was band 9 at VCTRL 0.351 V, Kvco 3.06 GHz/V, TRIM 11 (Icp 42.2 uA), a
bandwidth (open-loop unity gain) of 12.0 MHz and 69.5 degrees of phase margin in this linear loop (without the
reference sampling delay). The ISF's rms, normalised to the 27.7 fC that a node takes from the
supply each cycle, is 1.89 on each of the three nodes, the fit of the kicks leaves 7.7 fs rms on the
edges, and the double kicks moved the phase 1.991 and 2.003 times as far as the single ones. The
largest single devices are the bias's IRING output (NIR, 1.35 ps alone) and the V-to-I's IRING
diode (NRI, 1.21 ps); noise_by_device.csv lists them all.

![phase noise by source](plots/phase_noise.png)

The first cut of the V-to-I and the bias gave 9.78 ps at tt, 7.97 ps of it from the V-to-I and
5.43 ps from the bias. Their mirrors ran at a gm/Id of about 18 on a 9.3 uA reference, and the
VSN and VSP diodes were a sixteenth of the ring's starving devices. The V-to-I is now 12 times
wider, with its reference mirror at 60 nm, and the ring reference's filter has a larger capacitor
(notes/noise-v2i-bias.md).

## Other corners

Bench noise at ss_hot and ff_cold, schematic, commit a5bc165, one after the other on a loaded
machine (printed only; the specification bounds the figure at tt alone):

| corner | rj_ps | ring | V-to-I | bias | pump | filter | band, VCTRL (V) | bandwidth, open-loop unity gain (MHz) | wall (min) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 3.13 | 1.45 | 2.10 | 1.65 | 0.61 | 0.49 | 9, 0.351 | 12.0 | 4.3 |
| ss_hot | 3.27 | 1.82 | 2.01 | 1.54 | 0.86 | 0.49 | 13, 0.306 | 14.9 | 4.2 |
| ff_cold | 3.27 | 1.21 | 2.25 | 1.93 | 0.47 | 0.50 | 4, 0.344 | 10.3 | 4.3 |

At ss_hot the ring's own noise rises (-78.8 dBc/Hz at 1 MHz free-running) and the loop is wider;
at ff_cold the bias's noise rises (-69.9 dBc/Hz) and the loop is narrower. The crossings and the
doubled wire loads have not been run through this bench.

## Assumptions and what is not simulated

- The operating points freeze the ring with its stage nodes held; the internal nodes of each
  stage (VP, VN) take their DC values, so charge that a starving device leaves on them while its
  inverter is off is not followed to the next edge.
- The V-to-I and the bias act only through VSP and VSN, with sensitivities measured at the locked
  point; their noise near multiples of the carrier is not folded in (VSP and VSN carry the ring's
  large gate capacitance).
- The pump's DN gate and idle node are held during the overlap, as their capacitors hold them
  through a pulse, so the servo's own noise is left out; so is the servo's following of UP's
  low-frequency noise between pulses, which would cancel part of the pump's and the bias's
  low-offset contribution (the estimate is high there). The static phase error's longer pulse is
  not modelled.
- The bias's noise through IRING and through the pump is summed as if independent.
- The trim comes from the logic's rule applied to measured blocks, not from a cold start of the
  model, and the loop has no reference sampling delay.
- Not simulated: the reference clock's own phase noise (it comes from outside the IP), the
  detector, divider, prescaler, ring buffer and output buffer, supply and substrate noise, and
  mismatch. Deterministic jitter (the reference spur) is measured by the loop bench.
