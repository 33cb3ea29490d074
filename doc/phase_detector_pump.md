# Phase detector, charge pump and loop filter

The phase-frequency detector (`spice/pfd.sp`) compares REF with DIV and drives the current-steering
charge pump (`spice/cp.sp`), which feeds the second-order filter (`spice/lpf.sp`). The pump also
carries the coarse pair that the frequency comparator uses before hand-off. Everything is
hand-written SPICE on ASAP7 devices; resistors and capacitors are ideal and scaled by rscale and
cscale, and every internal net carries 0.15 fF of wire load.

## Phase-frequency detector

Each half is a TSPC stage with a delayed reset, as in "Design and Analysis of Agile Frequency
Synthesizers for Mobile Communications", section 4.3.2. The arm net (up_a) is precharged while REF
is low; the REF edge then pulls up_b low, which is UP. The reset (UP and DN, or PFD_EN low) pulls
the arm net low, which clears up_b, and up_b stays high until the next REF edge whatever REF does.
A weak full keeper holds up_b while REF is low, so every net has a DC state. The reset path is the
AOI, one driver and the clear devices, about 43 ps at tt with no extra delay line. The junction
capacitance of the devices had stretched it to 61 ps at tt and 83 ps at ss_hot, so the AOI's NMOS
stack now has 2 fins and the clear devices 3 (doc/notes/pfd-junction-capacitance.md).

Each side has a complementary pair for the pump switches. The inverted output goes through two
inverters and the true output through a resistor of one inverter delay and one inverter, so the
pair crosses at one time. The drivers are skewed (UP side fast falling, DN side fast rising) so
that each pump switch closes before its partner opens. The inverters that end each pulse (Nupn1n
with 3 fins, Ndnn1n with 2) make UP end about 5 ps before DN. That cancels the net UP charge that
the junction capacitance of the pump's switching nodes leaves after an aligned comparison, which
had moved the zero-charge offset to -5.6 ps at tt.

PHOK is a TSPC flop with a keeper. It is clocked one window (about 55 ps at tt) after the first
rising edge of REF or DIV and samples REF-and-DIV, so it is high when the two edges of the last
comparison were within the window. It usually changes 70 to 160 ps after the REF edge and holds
for the rest of the cycle. When the second edge lands on the flop's decision point it takes
longer, so in the pfdcp bench at tt the comparison at -60 ps, the first one outside the window,
let PHOK fall only 0.92 ns after the REF edge. The logic samples PHOK on the REF falling edge,
2 ns after it. PFD_EN low holds the reset, so UP = DN = 0 and PHOK keeps its
last value.

| port | direction | function |
|---|---|---|
| REF, DIV | in | reference and divider clocks, rising edges compared |
| PFD_EN | in | high enables the detector; low holds UP = DN = 0 (through an inverter) |
| UP, UPB | out | UP pulse and its complement, to the pump's UP switches |
| DN, DNB | out | DN pulse and its complement, to the pump's DN switches |
| PHOK | out | high when the last comparison was within the phase window; sample on the REF falling edge |

## Charge pump

The main pump steers two always-on sources between VCTRL and an idle node (vrep). The UP source is
16 PMOS devices (rvt, 4 fins, 40 nm) mirrored from a reference of a quarter size, and the trim DAC
sinks 0.5 uA (8 + TRIM) from that reference, so Icp = 2 uA (8 + TRIM) for TRIM 0 to 63, which is 16
to 142 uA from 10 uA of IBN. The DAC has a fixed leg of 8 fins and six binary legs of 1 to 32 fins.
They mirror IBN, whose diode is ten devices against mismatch, and are switched at their gates, so
no switch sits in series with a mirror. The reference has an always-on device that repeats the
steering switch drop, so that at mid supply it sees the drain voltage of the source.

The DN source is 16 NMOS devices (lvt, 3 fins) whose gate comes from a servo, not from a mirror.
The servo holds the idle node at VINT by moving the DN gate. Between pulses both sources flow
through the idle node, so the servo makes the DN current equal the UP current at the voltage where
the pump works, whatever the mismatch of the two sources and whatever the compliance of either at
the edges of the control window.

The sources and switches are sized for TRIM 63. At 142 uA the UP switch (16 fins) drops 47 mV at
VCTRL = 0.55 V and the DN switch (16 fins, slvt) 51 mV at 0.15 V, which leaves each source about
0.1 V. That is why both sources are wide (2.2 uA a fin for UP and 3 uA a fin for DN at TRIM 63)
and run near weak inversion at TRIM 17 rather than at a low gm/Id. Wider sources would hold more
current at the window edges but add drain capacitance, which costs static phase error with
mismatch (see `doc/notes/cp-static-mismatch.md`). The 16-way split is kept, but the
servo, not the gm/Id, removes their mismatch (with mismatch on the sources and switches alone,
seed 3 at ss_hot moved the zero-charge offset by 1.5 ps in the five-bit design). Even so the UP
source is soft at the top of the window: an ASAP7 PMOS loses about 2 % of its current for every
10 mV below 0.12 V across it, so at TRIM 63 the UP current at vdd - 0.15 V falls well below its
value at mid supply (see the results). The servo makes DN follow it.

The servo has an NMOS pair for the top of the window and a PMOS pair for the bottom. Its offset
sets most of the static phase error with mismatch, so each input is eight devices and each mirror
device four devices of 1 um, whose lower gm/Id cuts the mirrors' share of the offset by about a
third (doc/notes/cp-static-error-budget.md). Both pairs are folded through mirrors to the DN gate,
so the gate can go below the NMOS pair's tail, which the strong DN source needs at TRIM 0 near the
top of the window. The idle node carries 4 pF, which holds it through the few picoseconds when only
one source is on VCTRL and keeps its swing to 36 mV in a 1 ns pulse at TRIM 63. A lag network (4 kOhm, 12 pF)
on the DN gate keeps the servo stable. The settling figures in the rest of this paragraph come from the mirrors of 160 nm and were not
run again with the 1 um ones, whose larger gates lower the mirrors' poles. The servo is slowest at
TRIM 0. There a 50 mV step of VINT
overshot by 13.7 mV and settled in about 400 ns at ff_cold, against 7 mV and 150 ns in the five-bit
design (a step deck of the pump alone, run on the pump of commit df918c7, which has the same
compensation; not repeated on the final split servo). Each pair's tail is 2 uA. With 0.5 uA tails
the servo slewed the DN gate at about 0.09 mV/ns, took more than 0.7 us to follow a TRIM step of
17 to 63 at ss_hot and rang for more than 0.5 us after a step of 17 to 0 or 3 at ff_cold, which
spoiled the acquisition after hand-off. With 2 uA tails the slowest step measured, 17 to 63 at
ss_hot, is within 0.1 fC a cycle of its final charge 396 ns after the step, and the ff_cold steps
settle in 72 to 168 ns with at most one small overshoot (doc/notes/cp-servo-settling.md, scratch
step decks on the cell netlist of commit 78f910a). The logic waits 150 reference cycles after a
trim change before it hands off. The faster servo also stepped the DN gate by up to 8 mV through
the 4 kOhm of the lag network within a 1 ns pulse, which made DN read up to 9 % above UP in this
bench's locked points (sign-off run of c1a91aa); 1 pF from the DN gate to ground holds the gate
through such a pulse (doc/notes/cp-servo-settling.md), and the locked points of the results below
are within 2.2 %. The servo follows VINT rather than VCTRL, so a relock kick of VCTRL does not
wind it up; VCTRL returns to VINT within a few nanoseconds after each pulse (R C2 is 2.4 ns).

IBN and IBP now come from the bias block's flat reference (commit aa4ed75) instead of its
constant-gm core, so the pump current holds over temperature. In operating points at tt with
TRIM 17 and UP steered to VCTRL at mid supply (IBN and IBP from the bias block, schematic):

| bias block | -40 C | 25 C | 125 C |
|---|---|---|---|
| constant-gm core (commit 65d9c5f) | 43.3 uA | 55.3 uA | 75.0 uA |
| flat reference (commit aa4ed75) | 53.8 uA | 55.2 uA | 57.7 uA |

The coarse pair sources (UP2 high) or sinks (DN2 high) 8 uA into VINT through series switches,
mirrored from IBP and IBN. Every logic input (TRIM, UP2, DN2) enters through an inverter.

| port | direction | function |
|---|---|---|
| UP, UPB, DN, DNB | in | from the PFD |
| UP2, DN2 | in | coarse pair: UP2 high sources, DN2 high sinks 8 uA into VINT |
| TRIM0 to TRIM5 | in | Icp = 2 uA (8 + TRIM), TRIM0 the LSB |
| IBN | in | 10 uA sourced into a diode-connected NMOS |
| IBP | in | 10 uA sunk from a diode-connected PMOS |
| VCTRL | out | main pump output |
| VINT | in/out | coarse pair output; reference of the servo |

## Loop filter

R1 (12 kOhm) runs from VCTRL to VINT, C1 (6 pF) sits on VINT and C2 (0.2 pF) on VCTRL. PRESET
(through an inverter) closes two transmission gates of slvt devices that tie VINT and VCTRL to
VMID. At mid supply both devices of a gate are barely on, so the VINT gate has 8 fins of each.

VMID comes from the bias block's divider, two 15 kOhm resistors (times rscale) behind the enable
switches, so the preset path sees 7.95 kOhm at tt, 9.67 kOhm at ss_hot and 6.33 kOhm at ff_cold
(AC runs and operating points with 1 uA drawn from VMID and then sunk into it, bias block of
commit c226ba3, schematic). The VINT
gate adds about 0.75 kOhm at tt and 1.2 kOhm at ss_hot to that. A preset deck of the bias block
and the filter (schematic, bias block of commit 908a46b, whose divider is unchanged since, BIAS_EN
and PRESET rising together, both filter nodes starting at 0 V or at vdd, as after power-up) gives
these figures:

| corner | time constant | VINT from VMID after 32 cycles (128 ns), from 0 V | the same 4 cycles later | after 100 cycles |
|---|---|---|---|---|
| tt | 54 ns | 32 mV (9.3 %) | 24 mV | 0.2 mV |
| ss_hot | 73 to 75 ns | 57 mV (17 %) | 46 mV | 1.3 mV |
| ff_cold | 38 ns | 13 mV (3.5 %) | 9 mV | 0.0 mV |

Most of the time constant is the divider, since VMID itself is pulled down to about 0.05 V at
first and then follows VINT within a few millivolts. PRESET stays high through the band search,
so only the first search window, which decides the top band bit, counts with VCTRL still
settling. That window counts 32 cycles and ends about 70 cycles after reset release, where the time
constants above leave VINT within about 7 mV of VMID at ss_hot, 2 mV at tt and 0.2 mV at ff_cold
(extrapolated with each time constant from the figure 4 cycles after PRESET's 32, which gives
the 100-cycle figures within 0.1 mV, and not simulated there). At ss_hot's
1.2 GHz/V that is about 8 MHz, under one search count. The top bit is a step of eight bands, and
the bands that end the search are compared in later windows, so the preset settles in time.

Off, each device sees only 0.15 V of reverse gate bias at the window edges, and at 125 C the
gates leak a few nanoamperes toward VMID (operating points of the filter with PRESET low and VMID
held at vdd/2, schematic):

| corner, temperature | VINT gate at 0.15 V / vdd - 0.15 V | VCTRL gate at 0.15 V / vdd - 0.15 V |
|---|---|---|
| ss_hot, 125 C | 1.1 / 2.7 nA | 0.28 / 0.68 nA |
| ff_cold models, 125 C | 2.6 / 4.4 nA | 0.65 / 1.1 nA |
| tt, 125 C | 1.8 / 3.5 nA | 0.45 / 0.88 nA |
| tt, 25 C | 0.025 / 0.044 nA | 0.006 / 0.011 nA |

In lock the pump makes up the worst of these, 5.5 nA, every cycle, which costs about 0.4 ps of
static phase error at TRIM 17 and 1.2 ps at TRIM 0. With the PFD off, VINT drifts toward VMID by
less than 1 mV/us. That is small beside the pump's own offsets, so the slvt gates are kept.

| port | direction | function |
|---|---|---|
| VCTRL | in/out | control voltage, C2 |
| VINT | in/out | integrating node, C1 |
| PRESET | in | high ties VCTRL and VINT to VMID (through an inverter) |
| VMID | in | preset level, vdd/2 from the bias block |

## Characterisation

The deck `benches/pfdcp.sp`, which `benches/pfdcp.py` fills in and runs, holds the PFD driving the
pump, both fed by the bias block (its IBN and IBP, enabled from the start, with the V-to-I
input diode on IRING). REF and DIV come from PWL sources through 1 kOhm with 25 ps edges, and DIV is
offset from REF cycle by cycle. REF carries 2 fF, DIV and the four pump lines 0.5 fF, and PHOK
1.5 fF. VCTRL and VINT are held by voltage sources. The bench runs two ngspice processes at a time and
writes its decks and tables into the run folder (`$SIGNOFF_DIR` under signoff,
`build/pfdcp/<corner>` otherwise).

- Pump curves (`pump_curves.csv`). At each control voltage a zero-offset cycle, a 1 ns DN pulse and
  a 1 ns UP pulse are run; each current is the extra charge of its pulse over the zero-offset
  cycle, divided by 1 ns. Rows with vint_v at mid supply hold VINT there and sweep VCTRL from 0 V
  to vdd in 0.05 V steps for TRIM 17, 0 and 63, as in a relock kick. Each source has 100 Ohm in
  series here, which keeps a step of VCTRL from stalling the simulator at ff_cold. Rows with vint_v
  equal to vctrl_v after the kick curves are the locked points at TRIM 0, 17 and 63 over the
  control window, each from its own operating point, with 10 Ohm in series so that VCTRL stays
  within 1.5 mV of its value in both pulses.
- up_down_mismatch_pct is the worst |UP - DN| over their mean among the locked points of all three
  trims, and up_down_mismatch_trimN_pct the worst at one trim. kick_mismatch_pct is the same over
  the window of the TRIM 17 kick curve, where the servo sits at mid supply.
- The detector deck (TRIM 17, VCTRL at mid supply) gives the reset pulse (each side timed where its
  complementary pair crosses, mean of UP and DN), the phase window (PHOK at the REF falling edge
  for offsets in 5 ps steps; the largest offset of each sign reached from zero), the net charge per
  cycle against offset (`charge_vs_offset.csv`), its zero (static_phase_error_nominal_ps) and the
  power of each block over the cycles within 20 ps of zero.
- static_phase_error_ps is the worst magnitude over 20 seeds of the zero-charge offset with
  threshold mismatch, untrimmed (TRIM 17). ASAP7 has no mismatch model, so the bench sets delvtrand
  on every transistor of pfd and cp by hand, from a Gaussian of 15 mV sigma (numpy
  default_rng(seed), seeds 1 to 20). The bias block carries no mismatch. An offset there would move
  IBN against IBP, and with them the servo's two tails, which the pump's own IBN and IBP diodes
  showed to be worth several picoseconds (`doc/notes/cp-static-mismatch.md`); that case is not run.
  Each seed runs offsets of -16, -6, 6 and 16 ps and interpolates the zero; a seed whose charge
  does not change sign there adds offsets of 40, 80 and 160 ps on the indicated side.

## Results

Schematic (transistors), pfdcp bench of the sign-off run of commit 0364b33: the bias block feeding
the PFD and the pump, junction areas on every device, 20 seeds. The pump's 1 um servo mirrors are
simulated as one long channel each, not as the stacks of 20 nm gates that draw them
(signoff/pending, long-channel-stacks). The wall times are those of the sign-off run, which
shared the machine with the other benches.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| up_down_mismatch_pct (locked, worst of TRIM 0, 17, 63) | 0.73 | 2.16 | 0.80 |
| the same at TRIM 0 / 17 / 63 | 0.29 / 0.22 / 0.73 | 0.29 / 0.38 / 2.16 | 0.51 / 0.45 / 0.80 |
| kick_mismatch_pct (TRIM 17, VINT at mid supply) | 18.7 | 19.0 | 21.7 |
| icp_ua (TRIM 17, vdd/2) | 54.5 | 43.6 | 67.2 |
| icp_trim0_ua / icp_trim63_ua | 17.7 / 147.1 | 14.3 / 115.5 | 22.5 / 180.9 |
| i2_ua (UP2 / DN2) | 8.52 / 8.71 | 6.59 / 6.80 | 10.78 / 11.03 |
| reset_pulse_ps | 43.1 | 58.5 | 32.8 |
| phok_window_ps (lag / lead) | 60 / 55 | 95 / 90 | 40 / 35 |
| phok_settle_ps | 922 | 156 | 72 |
| static_phase_error_nominal_ps | -0.66 | -1.26 | +0.85 |
| static_phase_error_ps (worst of the 20 seeds) | 8.20 | 9.86 | 8.96 |
| standard deviation of the 20 seeds' offsets, ps | 4.4 | 5.0 | 4.3 |
| pfd_power_uw (250 MHz) / cp_power_uw (TRIM 17) | 3.02 / 61.4 | 2.82 / 46.4 | 3.50 / 81.2 |
| wall time / CPU, minutes | 20.8 / 28.2 | 20.4 / 29.3 | 20.4 / 30.5 |

The static phase error is the stretch row's figure: the worst of the 20 seeds is within the 10 ps
stretch limit at every corner, by 0.14 ps at ss_hot. Twenty seeds sample the spread's tail
thinly: a Gaussian with the ss_hot seeds' mean (-1.9 ps) and standard deviation puts about 6 % of
dice beyond 10 ps (an estimate from the 20 offsets, not a run). Most of the seeds' spread is the
servo's offset, which the junction capacitance of the two source drains turns into charge at
every changeover (doc/notes/cp-static-mismatch.md, doc/notes/cp-static-error-budget.md).

The locked points hold UP and DN within 2.2 %. At TRIM 63 the UP current, and DN with it, falls
from its value at mid supply toward the top of the window, where the UP source has less than
0.12 V across it: from 150 to 115 uA at tt, from 117 to 81 uA at ss_hot and from 191 to 156 uA at
ff_cold. The pump reference follows the process like IRING, so the pump currents are about a
fifth lower at ss_hot and a quarter higher at ff_cold than at tt, and at tt 4 to 11 % above
their nominal 2 uA (8 + TRIM); the trim that the logic measures absorbs this. The kick mismatch is
the compliance of the two sources when VCTRL is away from VINT, which the servo does not correct
within a kick.

The cp power includes the current that IBP draws through the pump's diode, and the PFD power
includes driving the pump switch gates. The filter has no static current beyond the preset gates'
leakage (see the loop filter).

## Open items

- The servo's integrator slews at about 1 uA into the 12 pF of its lag network (about 0.08 mV/ns),
  so from a DN gate at 0 V after power-up it needs about 3.5 us to reach its operating level of
  about 0.3 V, and it winds up the same way if VINT sits at a rail. The cold-start sequence reaches
  the PFD hand-off after about 2.3 us, so a cold start on transistors may hand off with the DN
  current still low. The 3.5 us is scaled from the slew measured in the five-bit design with 4 pF
  (0.26 mV/ns, VINT stepped from 0 V to mid supply at tt); no power-up run was made. Every bench
  and loop deck starts from an operating point, where the servo is settled.
- The DN switches now have 16 fins, twice the gate that the PFD's DN drivers were sized for, and
  the nominal zero-charge offset grew with them (`doc/notes/cp-trim63-headroom.md`, item 5). The
  PFD's output drivers were not resized; only the inverters that end each pulse were, for the
  junction areas.
- The static phase error's margin at ss_hot is small (see the results), the bench gives the bias
  block no mismatch, and 20 seeds leave the tail of the spread unsampled. Smaller switches or a
  lower servo offset would cut the charge that each changeover moves, but neither was tried.
- The phase window is a chain of gate delays and spans 35 ps at ff_cold to 90 ps at ss_hot. At
  ss_hot PHOK can therefore stay high while the phase error is still far above the 10 ps of the
  lock definition. A window set by a resistor into Cwin would follow the passive spread (0.72 to
  1.32) instead; it was not tried.
- A closed-loop deck that holds this PFD needs `.options rshunt=1e9` for its operating point at
  ff_cold (see `doc/notes/pfd-operating-point.md`).