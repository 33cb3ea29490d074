# CLK8 Gray counters close to their period

Symptom: in the routed timing of the flow bench, with the 5 % derate, the worst setup path at the
slow corner was 34 ps (run 1 of doc/notes/flow-runtime.md, commit 1ef7bf4) and 25 ps (run 2). It
runs from the falling-edge binary count through the increment into a Gray bit of the same counter,
inside one 800 ps CLK8 period.

Cause: the platform's adder map turns every `+ 1` into a ripple of HAxp5 half adders, a drive
strength that the platform's dont-use list otherwise keeps out. The 12-bit increment was a chain
of up to eleven half adders, about 55 ps a bit at the slow corner. Writing the increment as an AND chain in the RTL
did not help, because the adder extraction found the same half adders again.

Fix: `ADDER_MAP_FILE` is left empty in `flow/config.mk`, so the adders go through Yosys's own carry
lookahead and ABC. The cell area grew from 674 to 718 um^2. In run 3 (bench flow, commit 6b99a40)
the worst setup slack at the slow corner is 200 ps, on the same counter, and the constraints are
unchanged.

The SDC finds the Gray bus's first stage by name. A renamed synchroniser would match nothing, and
the max delay would then bound nothing while the false path cut the bus with the other CLK8 to REF
paths, so the SDC now stops with an error when either pattern matches no cell. We checked it by
reading the SDC into OpenROAD with the synthesised netlist of a flow bench run of fefdaac: as
committed it reads through; with fall_sync misspelt in a scratch copy it stops with "no Gray bus
first stage matches counter.fall_sinc.meta*". That check is not part of the tests, since it needs
a synthesised netlist.
