# Seeded ring bench: start and windows

The seeded bench (benches/ring_seeds.py) runs the cut-down oscillator deck once for the nominal
netlist and once for each of 20 seeds. Two things failed while it was brought up on the netlists
of f837540 (schematic).

1. Symptom: at ff_cold the nominal run stopped on "Transient op failed, timestep too small" at
   every step of the numerics ladder, with gmin and source stepping failing on the bias's enable
   node. Cause: the deck starts from ngspice's operating point, and at -40 C that point did not
   converge with band 0 selected and VCTRL at 0.15 V. With band 15 and VCTRL at vdd - 0.15 V it
   converged at once. Fix: the band bits and VCTRL start at band 15 and the top of the window, and
   the schedule moves to band 0 at 2 ns, once the ring has been started by its kick.
2. Symptom: with windows of three periods of each band's typical zero-control frequency, 4 of 20
   seeds at ss_hot and 3 at tt still had only two edges in a window after a whole rerun with
   windows three times longer, and most seeds needed that rerun. Cause: at ss_hot the ring runs at
   about 0.7 of typical, and the slowest seeds run band 0 at 0.15 V near 0.64 GHz, a quarter of
   nominal. Fix: windows of five typical periods, and only the bands that are still short of
   edges run again, alone, with windows three and then nine times longer.
