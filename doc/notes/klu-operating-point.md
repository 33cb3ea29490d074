# KLU and the operating point at ff, -40 C

Symptom: in `make crossings` the model bench at the fast devices with high passives (ff, 0.735 V,
-40 C, rscale 1.2, cscale 1.1) failed in its characterisation: the pump run at TRIM 63 found no
operating point at any step of its numerics ladder (5, 3 and 2 ps, all with a 1 GOhm node shunt).
Its log shows every node voltage as NaN after the first iteration, before any gmin step, and
then "Transient op failed, timestep too small".

Cause: the linear solver. The same deck, changed in one place at a time and run on its own:

| change | result |
|---|---|
| none (KLU, 1 GOhm shunt, operating point) | NaN, no operating point |
| KLU with gmin 1e-10 | gmin and source stepping fail |
| KLU without the shunt | operating point found, transient stalls at 21.3 ns |
| KLU, no operating point (uic) | transient stalls at 16.5 ns |
| ngspice's own sparse solver, 1 GOhm shunt | runs through |

So at this point KLU fails where the sparse solver does not. The NaN comes from KLU's
factorisation of a nearly singular matrix at the first iteration; why the matrix is nearly
singular only at ff and -40 C (very small off-state conductances) was not traced further.

Fix: the pump and detector ladders of benches/characterise.py end with one more step, 2 ps on the
sparse solver. The earlier steps are unchanged, so no corner run that converged before changes.
With it the crossing ran through (`make crossings`, commit 319adc3): bandwidth 16.51 MHz and
phase margin 54.45 deg at worst over the nine ratios, model assertions 0 (model, with parameters
measured on the schematic).
