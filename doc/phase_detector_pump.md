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

The main pump steers two always-on sources between VCTRL and an idle node (vrep). The UP source
is 16 PMOS devices (rvt, 2 fins, 40 nm) mirrored from a reference of a quarter size, and the trim
DAC sinks 0.5 uA (8 + TRIM) from that reference, so Icp = 2 uA (8 + TRIM). The DAC legs mirror IBN
and are switched at their gates, so no switch sits in series with a mirror. The reference has an
always-on device that repeats the steering switch drop, so that at mid supply it sees the drain
voltage of the source.

The DN source is 16 NMOS devices whose gate comes from a servo, not from a mirror. The servo holds
the idle node at VINT by moving the DN gate. Between pulses both sources flow through the idle
node, so the servo makes the DN current equal the UP current at the voltage where the pump works,
whatever the mismatch of the two sources and whatever the compliance of either at the edges of the
control window. Both sources are split into 16 devices, but they run at a gm/Id of about 16 (tt,
TRIM 17), not a low one, because they must stay out of triode within 0.15 V of the rails; the
servo, not the gm/Id, removes their mismatch (with mismatch on the sources and switches alone,
seed 3 at ss_hot moved the zero-charge offset by 1.5 ps). The servo has an NMOS pair for the top of the window and a PMOS pair, folded
through mirrors, for the bottom, each input split into four devices against offset. The idle node
carries 2 pF, which holds it through the few picoseconds when only one source is on VCTRL, and a
lag network (8 kOhm, 6 pF) on the DN gate keeps the servo stable with a crossover near 10 MHz. The servo follows
VINT rather than VCTRL, so a relock kick of VCTRL does not wind it up; VCTRL returns to VINT within
a few nanoseconds after each pulse (R C2 is 2.4 ns).

The coarse pair sources (UP2 high) or sinks (DN2 high) 8 uA into VINT through series switches,
mirrored from IBP and IBN. Every logic input (TRIM, UP2, DN2) enters through an inverter. VMID is
not used.

| port | direction | function |
|---|---|---|
| UP, UPB, DN, DNB | in | from the PFD |
| UP2, DN2 | in | coarse pair: UP2 high sources, DN2 high sinks 8 uA into VINT |
| TRIM0 to TRIM4 | in | Icp = 2 uA (8 + TRIM), TRIM0 the LSB |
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

`benches/pfdcp.py` runs the PFD driving the pump, with REF and DIV from PWL sources through
1 kOhm and 25 ps edges, DIV offset from REF cycle by cycle, 2 fF on REF, 0.5 fF on DIV and the
four pump lines, and 1.5 fF on PHOK. VCTRL and VINT are held by voltage sources and IBN and IBP by
ideal 10 uA sources. It runs at most two ngspice processes and writes its decks and tables into
the run folder (default `build/pfdcp/<corner>`).

- Pump curves (`pump_curves.csv`). At each control voltage a zero-offset cycle, a 1 ns DN pulse and
  a 1 ns UP pulse are run; each current is the extra charge of its pulse over the zero-offset cycle,
  divided by 1 ns. Rows with vint_v at mid supply hold VINT there and sweep VCTRL from 0 V to vdd in
  0.05 V steps for TRIM 17, 0 and 31, as in a relock kick. Rows with vint_v equal to vctrl_v are the
  locked points at TRIM 17 over the control window, each from its own operating point.
- up_down_mismatch_pct is the worst |UP - DN| over their mean among the locked points;
  kick_mismatch_pct is the same over the window of the kick curve, where the servo sits at mid supply.
- The detector deck (TRIM 17, VCTRL at mid supply) gives the reset pulse (each side timed where its
  complementary pair crosses, mean of UP and DN), the phase window (PHOK at the REF falling edge
  for offsets in 5 ps steps; the largest offset of each sign reached from zero), the net charge
  per cycle against offset (`charge_vs_offset.csv`), its zero (static_phase_error_nominal_ps) and
  the power of each block over the cycles within 20 ps of zero.
- static_phase_error_ps is the worst magnitude over 20 seeds of the zero-charge offset with
  threshold mismatch. ASAP7 has no mismatch model, so the bench sets delvtrand on every transistor
  of pfd and cp by hand, from a Gaussian of 15 mV sigma (numpy default_rng(seed), seeds 1 to 20).
  Each seed runs offsets of -16, -6, 6 and 16 ps and interpolates the zero; a seed whose charge
  does not change sign there adds offsets of 40, 80 and 160 ps on the indicated side.

## Results

Schematic (transistors), pfdcp bench, one run at each corner with the final design, 20 seeds.

| figure | tt | ss_hot | ff_cold | target |
|---|---|---|---|---|
| up_down_mismatch_pct (locked, TRIM 17) | 2.59 | 4.42 | 3.39 | 5 |
| kick_mismatch_pct (VINT at mid supply) | 18.7 | 28.9 | 14.5 | |
| icp_ua (TRIM 17, vdd/2) | 50.3 | 50.0 | 50.8 | 50 |
| icp_trim0_ua / icp_trim31_ua | 16.5 / 77.0 | 16.9 / 74.8 | 16.6 / 78.5 | 16 / 78 |
| trim range | 4.66 | 4.44 | 4.73 | 4.9 |
| i2_ua (UP2 / DN2) | 8.03 (7.98 / 8.07) | 7.97 (7.93 / 8.01) | 8.07 (8.01 / 8.13) | 8 |
| reset_pulse_ps | 42.7 | 57.1 | 33.3 | 30 to 60 |
| phok_window_ps (lag / lead) | 50 (55 / 50) | 80 (85 / 80) | 30 (35 / 30) | about 60 |
| phok_settle_ps | 73 | 132 | 68 | 1500 |
| static_phase_error_nominal_ps | 0.25 | -0.25 | 1.37 | |
| static_phase_error_ps (20 seeds) | 7.16 | 8.47 | 9.03 | 10 (stretch) |
| pfd_power_uw (250 MHz) | 2.2 | 2.1 | 2.6 | 60 |
| cp_power_uw (TRIM 17) | 52.1 | 49.4 | 55.0 | 150 |
| wall time, two ngspice processes | 6 min 31 s | 6 min 49 s | 10 min 5 s | 8 min |

The kick mismatch is the compliance of the two sources when VCTRL is away from VINT, which the
servo does not correct within a kick; the model takes it from the kick curves. The cp power
includes the 10 uA that IBP draws through the pump's diode; IBN's 10 uA comes from the bias
block's supply. The PFD power includes driving the pump switch gates. The filter has no static
current beyond leakage (not measured). At ff_cold the curve decks stop once at a 5 ps step and
finish at 2 ps, and other simulations shared the machine, so the wall time misses its target
(see `doc/notes/pfdcp-bench-numerics.md`).

## Open items

- The servo integrator slews at about 1 uA into 6 pF (0.17 mV/ns), so from a DN gate at 0 V after
  power-up it needs about 2.4 us to reach its 0.4 V, and it winds up the same way if VINT sits at a
  rail. The cold-start sequence reaches the PFD hand-off after about 2.3 us, so a cold start on
  transistors may hand off with the DN current still low. The 2.4 us is scaled from the slew
  measured with 4 pF (0.26 mV/ns, VINT stepped from 0 V to mid supply at tt); no power-up run was
  made. Every bench and loop deck starts from an operating point, where the servo is settled.
- The trim range is short of 4.9:1 (see `doc/notes/cp-trim-range.md`).
- At ff_cold the bench exceeds its 8-minute target (see `doc/notes/pfdcp-bench-numerics.md`).
- A closed-loop deck that holds this PFD needs `.options rshunt=1e9` for its operating point at
  ff_cold (see `doc/notes/pfd-operating-point.md`).
