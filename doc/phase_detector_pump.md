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
AOI, one driver and the clear devices, about 43 ps at tt with no extra delay line.

Each side has a complementary pair for the pump switches. The inverted output goes through two
inverters and the true output through a resistor of one inverter delay and one inverter, so the
pair crosses at one time. The drivers are skewed (UP side fast falling, DN side fast rising) so
that each pump switch closes before its partner opens.

PHOK is a TSPC flop with a keeper. It is clocked one window (about 50 ps at tt) after the first
rising edge of REF or DIV and samples REF-and-DIV, so it is high when the two edges of the last
comparison were within the window. It changes about 70 ps after the REF edge (130 ps at ss_hot)
and holds for the rest of the cycle. PFD_EN low holds the reset, so UP = DN = 0 and PHOK keeps its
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
device four devices of 160 nm. Both pairs are folded through mirrors to the DN gate, so the gate
can go below the NMOS pair's tail, which the strong DN source needs at TRIM 0 near the top of the
window. The idle node carries 4 pF, which holds it through the few picoseconds when only one source
is on VCTRL and keeps its swing to 36 mV in a 1 ns pulse at TRIM 63. A lag network (4 kOhm, 12 pF)
on the DN gate keeps the servo stable. The servo is slowest at TRIM 0. There a 50 mV step of VINT
overshot by 13.7 mV and settled in about 400 ns at ff_cold, against 7 mV and 150 ns in the five-bit
design (a step deck of the pump alone, run on the pump of commit df918c7, which has the same
compensation; not repeated on the final split servo). Each pair's tail is 2 uA. With 0.5 uA tails
the servo slewed the DN gate at about 0.09 mV/ns, took more than 0.7 us to follow a TRIM step of
17 to 63 at ss_hot and rang for more than 0.5 us after a step of 17 to 0 or 3 at ff_cold, which
spoiled the acquisition after hand-off. With 2 uA tails the slowest step measured, 17 to 63 at
ss_hot, is within 0.1 fC a cycle of its final charge 396 ns after the step, and the ff_cold steps
settle in 72 to 168 ns with at most one small overshoot (doc/notes/cp-servo-settling.md, scratch
step decks on the cell netlist of commit 78f910a). The logic waits 150 reference cycles after a
trim change before it hands off. The faster servo also stepped the DN gate by up to 8 mV through the 4 kOhm
of the lag network within a 1 ns pulse, which made DN read up to 9 % above UP in this bench's
locked points (sign-off run of c1a91aa); 1 pF from the DN gate to ground holds the gate through
such a pulse and brings them within 2 % in scratch decks (doc/notes/cp-servo-settling.md). The
results table below predates both changes. The servo follows VINT rather than VCTRL, so
a relock kick of VCTRL does not wind it up; VCTRL returns to VINT within a few nanoseconds after
each pulse (R C2 is 2.4 ns).

The coarse pair sources (UP2 high) or sinks (DN2 high) 8 uA into VINT through series switches,
mirrored from IBP and IBN. Every logic input (TRIM, UP2, DN2) enters through an inverter. VMID is
not used.

| port | direction | function |
|---|---|---|
| UP, UPB, DN, DNB | in | from the PFD |
| UP2, DN2 | in | coarse pair: UP2 high sources, DN2 high sinks 8 uA into VINT |
| TRIM0 to TRIM5 | in | Icp = 2 uA (8 + TRIM), TRIM0 the LSB |
| IBN | in | 10 uA sourced into a diode-connected NMOS |
| IBP | in | 10 uA sunk from a diode-connected PMOS |
| VMID | in | not used |
| VCTRL | out | main pump output |
| VINT | in/out | coarse pair output; reference of the servo |

## Loop filter

R1 (12 kOhm) runs from VCTRL to VINT, C1 (6 pF) sits on VINT and C2 (0.2 pF) on VCTRL. PRESET
(through an inverter) closes two transmission gates of slvt devices that tie VINT and VCTRL to
VMID. At mid supply both devices of a gate are barely on, so the VINT gate has 8 fins of each, about
0.7 kOhm at tt and 1 kOhm at ss_hot. From a 10 kOhm VMID source the preset time constant is 66 ns at
tt, 74 ns at ss_hot and 59 ns at ff_cold (a preset deck of the filter alone from 0 V, schematic),
so after the sequencer's 32 cycles (128 ns) VINT is within 14 to 18 % of VMID if it started from
0 V. The gates add 4 to 7 % to the time constant; the rest is the 10 kOhm. Off, each device sees
at least 0.15 V of reverse gate bias inside the control window.

| port | direction | function |
|---|---|---|
| VCTRL | in/out | control voltage, C2 |
| VINT | in/out | integrating node, C1 |
| PRESET | in | high ties VCTRL and VINT to VMID (through an inverter) |
| VMID | in | preset level, vdd/2 from the bias block |

## Characterisation

`benches/pfdcp.py` runs the PFD driving the pump, both fed by the bias block (its IBN, IBP and
VMID, enabled from the start, with the V-to-I input diode on IRING). REF and DIV come from PWL
sources through 1 kOhm with 25 ps edges, and DIV is offset from REF cycle by cycle. REF carries
2 fF, DIV and the four pump lines 0.5 fF, and PHOK 1.5 fF. VCTRL and VINT are held by voltage
sources. The bench runs two ngspice processes at a time and writes its decks and tables into the
run folder (`$SIGNOFF_DIR` under signoff, `build/pfdcp/<corner>` otherwise).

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

Schematic (transistors), pfdcp bench on commit 6df0018, 20 seeds, bias block feeding the PFD and
the pump. The tt column comes from a standalone run (`benches/pfdcp.py --corner tt`), the ss_hot
and ff_cold columns from `signoff sim` of the bench at that corner.

| figure | tt | ss_hot | ff_cold | target |
|---|---|---|---|---|
| up_down_mismatch_pct (locked, worst of TRIM 0, 17, 63) | 1.56 | 1.67 | 2.39 | 5 |
| the same at TRIM 0 / 17 / 63 | 0.37 / 0.88 / 1.56 | 0.40 / 0.62 / 1.67 | 0.67 / 1.53 / 2.39 | 5 |
| UP at TRIM 63, locked at 0.15 V / mid / vdd - 0.15 V (uA) | 156 / 151 / 115 | 166 / 151 / 96 | 158 / 154 / 131 | |
| kick_mismatch_pct (TRIM 17, VINT at mid supply) | 14.7 | 22.9 | 14.2 | |
| icp_ua (TRIM 17, vdd/2) | 55.0 | 58.7 | 55.4 | 50 |
| icp_trim0_ua / icp_trim63_ua | 18.0 / 150.2 | 19.5 / 149.3 | 18.0 / 153.6 | 16 / 142 |
| trim range | 8.35 | 7.64 | 8.54 | about 6 needed |
| i2_ua (UP2 / DN2) | 8.69 (8.66 / 8.72) | 9.02 (8.89 / 9.15) | 8.82 (8.83 / 8.81) | 8 |
| reset_pulse_ps | 42.6 | 56.9 | 33.2 | 30 to 60 |
| phok_window_ps (lag / lead) | 50 (55 / 50) | 80 (85 / 80) | 30 (35 / 30) | about 60 |
| phok_settle_ps | 73 | 132 | 68 | 1500 |
| static_phase_error_nominal_ps | 0.84 | 0.16 | 2.35 | |
| static_phase_error_ps (20 seeds) | 8.97 | 9.10 | 13.40 (missed) | 10 (stretch) |
| pfd_power_uw (250 MHz) | 2.29 | 2.16 | 2.69 | 60 |
| cp_power_uw (TRIM 17) | 57.6 | 58.2 | 60.9 | 150 |
| wall time, two ngspice processes | 14 min 44 s | 19 min 38 s | 24 min 34 s | |
| simulator CPU | 28.4 min | 36.4 min | 48.8 min | |

The bias block delivers somewhat more than 10 uA, so every pump current is 10 to 20 % above its
nominal unit of 2 uA. The trim that the logic measures absorbs this. The locked points hold UP and
DN within 1.7 %, but at TRIM 63 the UP current, and DN with it, falls from about 150 uA at mid
supply to 96 uA at the top of the window at ss_hot, where the UP source has less than 0.12 V
across it. The kick mismatch is the compliance of the two sources when VCTRL is away from VINT,
which the servo does not correct within a kick.
The cp power includes the current that IBP draws through the pump's diode, and the PFD power
includes driving the pump switch gates. The filter has no static current beyond leakage (not
measured). The machine carried six to eight other ngspice runs during these runs. The static
phase error misses its stretch limit at ff_cold, where the nominal offset is already 2.35 ps
(`doc/notes/cp-static-mismatch.md`).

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
  PFD drivers were not resized.
- A closed-loop deck that holds this PFD needs `.options rshunt=1e9` for its operating point at
  ff_cold (see `doc/notes/pfd-operating-point.md`).