# Charge pump: servo settling after the trim change at hand-off

The pump's replica servo holds the idle node (vrep) at VINT by moving the DN gate (vbn), which is
loaded by the 4 kOhm and 12 pF lag network. Each of its two input pairs has a 0.5 uA tail, so the
servo can drive at most about 1 uA into the 12 pF, which limits vbn to about 0.09 mV/ns. That is
plenty for the slow moves of VINT in a locked loop, but not for a sudden change of the UP current.

## Symptom

The settling run of the loop bench at ss_hot (commit 51f3c9a, behavioural ring and dividers,
every other block transistors) missed the acquisition lock row with 12.5 ps. After hand-off at
2.05 us the phase error sat near -128 ps and then crept toward zero with a time constant of about
260 ns, while VINT followed VCTRL within 0.07 mV (see the note "Settling run at ss_hot misses the
acquisition lock row"). So the pump delivered zero net charge with DIV leading REF, which means
that UP and DN were out of balance for several hundred nanoseconds.

## Cause

The logic changes TRIM from 17 to 31 on the same REF edge that raises PFD_EN (both at 2.053 us in
the settling record). The UP source follows the new code at once and grows by 56 %, while the DN
source stays where the servo left it. The surplus UP current drives the idle node about 0.2 to
0.3 V above VINT, and the servo then slews vbn at its limit. Until vbn has moved about 27 mV, the
pump adds UP charge every cycle even with REF and DIV aligned, and the loop cancels that charge by
letting DIV lead. The coarse bursts before hand-off are not the cause, and neither is charge from
the coarse pair into VINT.

We showed this with two scratch decks (bias, PFD and pump as transistors at ss_hot, with the cell
netlist of commit 8ee6a48, whose pump is that of 38815e5). Neither is part of the project.

The step deck holds VCTRL = VINT = 0.273 V with sources through 10 Ohm, runs REF and DIV aligned
at 250 MHz and changes TRIM from 17 to 31 at 100 ns. The run covered 0.5 us and took 507 s. The
equivalent offset is the net pump charge of a cycle divided by Icp at TRIM 31 (79.2 uA, interpolated
between TRIM 17 and 63 in the ss_hot tables of the loop bench's characterisation). It is the DIV lead that a locked loop needs
to cancel that charge.

| time after the trim change | net charge per cycle | equivalent offset | vrep - VINT | vbn |
|---|---|---|---|---|
| before | -0.03 fC | -0.4 ps | -0.3 mV | 0.2808 V |
| 8 ns | +2.10 fC | 26.5 ps | +49 mV | 0.2843 V |
| 68 ns | +3.04 fC | 38.4 ps | +195 mV | 0.2921 V |
| 128 ns | +2.48 fC | 31.3 ps | +178 mV | 0.2976 V |
| 188 ns | +1.68 fC | 21.2 ps | +134 mV | 0.3028 V |
| 248 ns | +0.89 fC | 11.3 ps | +78 mV | 0.3067 V |
| 308 ns | +0.39 fC | 4.9 ps | +34 mV | 0.3079 V |
| 380 ns | +0.15 fC | 1.9 ps | +11 mV | 0.3081 V |

The offset stays above 10 ps for 66 cycles and above 2 ps for 98 cycles. Its first 300 ns are a
straight ramp of vbn at 0.09 mV/ns, which is the servo's slew limit (1.1 uA into 12 pF), so the
slow node is the lag capacitor at the DN gate, with the idle node carrying the error.

The replay deck adds the loop filter and the V2I, starts the filter at the record's VCTRL and
VINT at 1.30 us, and replays UP2, DN2, PFD_EN, TRIM and the DIV edges of the settling record up to
2.641 us (1.34 us simulated, 22 minutes). Because DIV comes from the record, the replay runs open
loop. Its VCTRL drifted down to 0.12 V after hand-off, so it does not reproduce the phase error,
and we use it only for the inner nodes.

| event in the replay | vrep - VINT | vbn |
|---|---|---|
| 17-cycle UP2 burst (1.393 us) | down to -53 mV | moved 6 mV |
| 8-cycle DN2 burst (1.741 us) | up to +29 mV | moved 3 mV |
| 10 ns before hand-off | -1.4 mV | 0.2818 V |
| 63 ns after hand-off (TRIM 17 to 31) | +295 mV | 0.2933 V |
| 580 ns after hand-off | +31 mV | 0.3234 V, still rising |

So the servo had settled before hand-off, and the trim change wound it up. The coarse pair put
0.03 fC a cycle into VINT between bursts in both decks, which is worth less than 1 ps. At tt the
logic chose TRIM 12 in the settling run of commit 50b107e, which is a smaller step (5 codes
down rather than 14 up). This was not simulated.

One difference between the replay and the record was left open. Between bursts, with the PFD off,
the record keeps VCTRL 1.7 to 5.7 mV above VINT (0.1 to 0.4 uA into VCTRL), while the replay holds
them within 0.1 mV.

## Proposed fix (before it was tried)

Two changes address the cause, and they can be combined.

1. Raise both servo tails from 0.5 to 2 uA (Nntail and Nptail from 1 to 4 fins). This makes the
   servo slew and its crossover four times faster. From the slew rate alone, the ramp of this
   case would shrink from about 300 ns to about 75 ns, or about 20 cycles. The cost is 3 uA. The
   crossover then moves closer to the lag zero (4 kOhm and 12 pF, 48 ns), so stability must be
   checked first. Cutting the lag capacitor to 3 pF gives the same slew for free, but it also
   moves the zero to 12 ns, which costs more margin.
2. Apply the new TRIM when the gain window closes rather than at hand-off. In this run that is at
   1.385 us, 668 ns before hand-off, and the step deck shows that the servo needs about 380 ns
   for this step. The dead-beat bursts that follow barely move the servo. This change is in the
   logic, leaves the pump alone and carries no stability risk. However, a larger step (for
   example 17 to 63) or the slower servo at TRIM 0 and ff_cold may need more than the time
   available, so it is safest together with the first change.

## What was not run

The step deck with the faster servo (tails of 2 uA) was started at ss_hot but stopped before it
finished, because the sign-off run needed every core. Neither fix has been simulated. The stability
checks (step response at TRIM 0, 17 and 63 at tt, ss_hot and ff_cold) and the UP and DN match at
TRIM 63 at the window edges have not been run. No deck was run at tt or ff_cold. Before either fix
is adopted, the step deck must be run with the fix, together with those checks and a settling run
of the loop bench at ss_hot.

## The fix made: both changes

Both changes are now in the design (commit 246c0ac): the servo tails are 2 uA (Nntail and
Nptail 4 fins), and the logic applies the new TRIM as soon as the trim divider has it, while the
PFD is still off, and holds hand-off until the code has stood for TRIM_SETTLE = 150 reference
cycles (0.4 us at the fastest reference, 6 GHz / 16; 0.6 us at 250 MHz). A TRIM equal to the
old one starts no wait. The logic bench checks, at every hand-off of every case, that TRIM has
not changed within the last 0.4 us at 375 MHz (tests/rtl/tb_pll.sv); with TRIM_SETTLE set to 0
on a scratch copy, 21 of the 25 cases of tests/rtl/tb_pll.sv fail that check.

### Step decks

A scratch deck (build/servo/step.py, not part of the project) runs the bias, PFD and pump as
transistors from the cell netlist of commit 246c0ac's parent, with a copy of spice/cp.sp for the
2 uA tails. VCTRL and VINT are held by sources through 10 Ohm, REF and DIV are aligned at
250 MHz, PFD_EN is high and TRIM steps at 80.2 ns. The table gives the largest change of the net pump charge of a reference cycle after the step
(the DIV lead a locked loop would need is that charge over Icp) and the time after the step from
which it stays within 0.1 fC of its final value (the mean of the last five cycles). 0.1 fC is
0.7 ps at TRIM 63 and ss_hot (136 uA) and 4 ps at TRIM 3 and ff_cold (25 uA). Each run covered
0.6 to 0.8 us after the step and took 6 to 10 minutes with one thread.

| corner, VCTRL | TRIM step | 0.5 uA tails | 2 uA tails |
|---|---|---|---|
| ss_hot, 0.273 V | 17 to 31 | peak 3.08 fC, within 0.1 fC after 384 ns | peak 1.80 fC, after 176 ns |
| ss_hot, 0.273 V | 17 to 63 | peak 8.15 fC, still 1.3 fC (10 ps) and moving at 712 ns | peak 5.83 fC, after 396 ns |
| ff_cold, 0.357 V | 17 to 3 | peak 5.67 fC, rings with a period of about 0.2 us, still moving at 512 ns | peak 1.05 fC, after 72 ns |
| ff_cold, 0.357 V | 17 to 0 | peak 6.72 fC, rings, still moving at 712 ns | peak 1.75 fC, after 168 ns |
| ff_cold, 0.357 V | 17 to 63 | not run | peak 5.41 fC, after 88 ns |
| tt, 0.32 V | 17 to 0 | not run | peak 2.43 fC, after 256 ns |

The final charge of a cycle with aligned edges is the pump's nominal offset, not a servo error:
+0.26 fC at ff_cold and TRIM 3 (10 ps at 25 uA), -0.13 fC at ff_cold and TRIM 63, +0.19 fC at
tt and TRIM 0, -0.11 fC at ss_hot and TRIM 63. It sets the static phase error, not the
acquisition, which is measured against the settled phase.

The 2 uA tails make the servo two to four times faster and remove the ringing at low TRIM and
ff_cold, where the DN source's small transconductance had put the crossover near the lag zero.
No step ran at ss_hot or tt with TRIM 0 under the 2 uA tails, and no deck at the crossings.
The 0.4 us wait covers the slowest step measured (ss_hot, 17 to 63, 396 ns to within 0.1 fC).

### What is still to show

The settling runs of the loop bench at the three corners with this change, and the pfdcp bench
(static phase error with mismatch) with the new tails. Their figures go into
doc/notes/loop-acquisition-ss-hot.md and the README once run.

## Side effect of the 2 uA tails: DN above UP in nanosecond pulses

Symptom: the pfdcp bench of the sign-off run of commit c1a91aa (schematic) read the locked UP and
DN currents 6.28 % apart at tt, 3.80 % at ss_hot and 9.25 % at ff_cold (worst at TRIM 63, VCTRL
0.35 V; DN above UP), against 1.56 / 1.67 / 2.39 % with 0.5 uA tails and the plan's 5 % for the
pump. The static phase error with mismatch barely moved (8.90 / 8.26 / 14.05 ps, from 8.97 /
9.10 / 13.4 ps), and every loop row was met in the same run.

Cause: the bench measures each current from a 1 ns pulse of one source alone. During a DN pulse
the idle node sees only the UP current and rises about 36 mV, the servo slews at its full tail
current, and that current flows through Rz (4 kOhm) before Cbn can take it, so the DN gate steps
by up to 2 uA x 4 kOhm = 8 mV within the pulse and the DN current rises with it. With 0.5 uA tails
the step was 2 mV. A relock kick of a few nanoseconds sees the same asymmetry; a locked loop,
whose pulses last a few tens of picoseconds, hardly does.

Fix: 1 pF from the DN gate to ground (Cbnhf), which holds the gate through a nanosecond pulse and
leaves the lag zero (Rz Cbn) where it was; its pole with Rz is at 40 MHz. Scratch decks
(build/track/track.py and the step deck above, not part of the project, on copies of spice/cp.sp)
gave, for the locked point of the bench (UP and DN mismatch, DN above UP when negative):

| corner | TRIM, VCTRL | 0.5 uA tails | 2 uA tails | 2 uA tails and 1 pF | 2 uA tails and 3 pF |
|---|---|---|---|---|---|
| ff_cold | 63, 0.35 V | -2.33 % | -9.25 % | -1.39 % | -0.59 % |
| ff_cold | 63, 0.15 / 0.585 V | | -4.37 / -3.97 % | -0.76 / -0.31 % | |
| ff_cold | 17, 0.35 V / 0, 0.15 V | | -5.46 / -1.62 % | -0.71 / -0.46 % | |
| tt | 63, 0.35 / 0.15 V | | -6.28 / -2.10 % | -0.79 / -0.02 % | |
| tt | 17, 0.35 V | | -3.76 % | -0.44 % | |
| ss_hot | 63, 0.35 / 0.15 V | | -3.80 / +1.35 % | -0.40 / +1.97 % | |
| ss_hot | 0, 0.5 V | | -0.60 % | +0.13 % | |

With the 1 pF the TRIM steps settle as before, with somewhat more overshoot (largest excursion past
the final charge, then the time to stay within 0.1 fC): ss_hot 17 to 63, 0.11 fC and 400 ns
(0.16 fC and 396 ns without it); ff_cold 17 to 0, 0.27 fC and 192 ns (0.18 fC, 168 ns); ff_cold
17 to 63, 0.38 fC and 112 ns (0.29 fC, 88 ns); tt 17 to 0, 0.33 fC and 280 ns (0.23 fC, 256 ns).
The final charge with aligned edges moved closer to zero: +0.002 fC at ss_hot and TRIM 63 (-0.107
without it), -0.030 fC at ff_cold and TRIM 63 (-0.127). 1 pF is the smaller of the two values
tried, chosen for the smaller phase lag in the servo loop.

The sign-off run of commit 6875948, with the 1 pF, read the locked UP and DN currents 0.80 / 1.97 /
1.46 % apart at tt / ss_hot / ff_cold (pfdcp bench, transistors), the static phase error with
mismatch 9.04 / 8.76 / 13.94 ps, and acquisition_lock 0.502 / 0.504 / 0.737 ps.
