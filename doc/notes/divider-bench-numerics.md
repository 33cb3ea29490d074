# Divider bench runs stalled with "timestep too small"

Three separate stalls were met while bringing up `benches/divider.py` (schematic, transistors).
Each one aborted the transient, and ngspice still echoed the end marker of the control block, so
the runner caught them only through the "timestep too small" line in the log.

1. Symptom: six of nine ratios stalled at tt with a 4 ps maximum step, always naming node `cin`,
   for example N = 24 at 4.9 ns. Cause: the dummy inverter that stands in for the detector's
   DIV input had an output net with no capacitor at all, only the diffusion of its two devices.
   Removing that inverter, or adding any small capacitor, cleared the stall at the same step.
   Fix: 0.2 fF on the dummy load's output (and on the counter's dummy load in the prescaler
   deck).
2. Symptom: with that fixed, N = 20 to 24 still stalled at tt about 3 ps into a CIN edge at
   6.5 GHz, and a single 2/3 cell driven through the bench's driver stalled on its first edge.
   Changing the solver (KLU or sparse), reltol, abstol, vntol, gmin or itl4 did not help, and gear
   only moved the stall. Cause: the nets inside the transistor stacks of the cell carried no
   capacitor, and they are pushed above VDD and below ground by the clock edges. Fix: 0.15 fF on
   every internal net of div23 and the prescaler, stack nets included, as the wire-load rule asks.
   The stack nets then caused the charge-sharing failure in div23-charge-sharing.md.
3. Symptom: at ff_cold every divider run failed its operating point, and once the operating point
   was forced (itl1 = 1000) the transient stalled at 1.658 ns, where CK2 falls in about 8 ps.
   Cause: at -40 C the dynamic nets of a stopped chain have almost no conductance, and a 4 ps step
   is too long for the fastest edges. Fix: runs start from zero with the supplies, the clock
   source and the logic inputs ramped up over 50 ps (`uic`), so no operating point is solved,
   and the maximum step is 3 ps. A run that still stalls is repeated at 2 ps, then with gear at
   2 ps; the bench says so on stderr. Edges are counted only after the clock starts.

With these, every run of the three corners finished at the first try (3 ps, trap).
