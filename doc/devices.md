# Devices and parasitics in the schematics

Nothing analog is drawn on ASAP7, so the schematics carry the parasitics that a layout would
add: junction capacitance on every source and drain, and an estimated wire load on every net.

## Junction geometry

The kit's BSIM-CMG cards set no junction parameters and leave each instance's junction area and
perimeter at zero, so a bare schematic has no drain or source capacitance at all. We give every
transistor its source and drain junction area and perimeter (ASEJ, ADEJ, PSEJ, PDEJ) in
proportion to its fins, from one geometry per fin:

| quantity | value | from |
|---|---|---|
| diffusion width per fin | 27 nm | fin pitch, rule FIN.S.1 (ASAP7 PDK Design Rule Manual, section 3.3, FIN design rules) |
| diffusion length | 34 nm | gate pitch 54 nm (GATE.S.1) less gate length 20 nm (GATE.W.1), section 3.4, GATE design rules |
| area per fin, each of source and drain | 918 nm² | 27 nm x 34 nm |
| perimeter per fin, each of source and drain | 122 nm | all four sides |

Every source and drain is taken as its own diffusion, although a multi-finger device shares its
inner ones, so the estimate errs on the heavy side. The perimeter counts the gate edge too,
because the cards' gate-edge sidewall capacitance (CJSWGS) is zero. With the model's default unit
capacitances (CJS 0.5 fF/um², CJSWS 0.5 fF/um) a fin adds about 0.06 fF to each of its source and
drain at zero bias, almost all of it sidewall.

The per-fin numbers live in boatswain/junction.py. `python3 scripts/junctions.py` rewrites the
four parameters of every device in spice/ and in the bench decks (benches/*.sp) from its fin
count after a resize, the loop bench takes them from the same module, and a unit test
(tests/test_junction.py) fails on any transistor whose parameters do not match its fins.

## Wire loads

Every local net carries 0.15 fF, every net between blocks 0.5 fF, and REF and CLKOUT 2 fF, each
scaled by the `wire` parameter (1 in sign-off, 2 in the wire study). Resistors scale with
`rscale` and capacitors with `cscale`. The 20 fF on CLKOUT stands for the system's clock tree,
outside the IP, so no bench scales it with `cscale`.

## Channel length

ASAP7 draws every gate at 20 nm (GATE.W.1), so a longer channel can only be drawn as a stack of
20 nm gates over the same fins, one gate for each 20 nm of length. Every length above 20 nm in
spice/ is a whole multiple of 20 nm and is drawn that way:

| length | gates in the stack | devices |
|---|---|---|
| 40 nm | 2 | cp 65, v2i 9, pfd 6, ring 6 |
| 60 nm | 3 | vwin 4, v2i 2 |
| 80 nm | 4 | cp 31 |
| 100 nm | 5 | vwin 13, bias 12 |
| 200 nm | 10 | bias 1 (the start-up pull-up NRSU) |
| 1000 nm | 50 | cp 48 (the servo's mirrors) |

These devices are simulated as one long channel, which is not what their stacks do. Only the
ring reference's diode writes its stack out gate by gate (NRDS1 to NRDS3 in spice/bias.sp), so
it alone is simulated as drawn. Its 26 nm predecessor could not be drawn at all
(notes/bias-ring-reference.md, item 6).

In scratch operating points of the kit's tt cards (25 C, one fin, 0.35 V from drain to source) a
stack carries less current than the long channel it stands for:

| length | stack / long, nmos_lvt, gate at 0.30 and 0.45 V | stack / long, pmos_lvt, gate at 0.30 and 0.45 V |
|---|---|---|
| 40 nm | 0.80, 0.72 | 0.84, 0.76 |
| 60 nm | 0.72, 0.62 | 0.78, 0.68 |
| 80 nm | 0.68, 0.57 | 0.74, 0.64 |
| 100 nm | 0.66, 0.54 | 0.72, 0.62 |
| 160 nm | 0.63, 0.50 | 0.69, 0.59 |
| 200 nm | 0.62, 0.49 | 0.68, 0.58 |
| 1000 nm | 0.61, 0.46 | 0.65, 0.56 |

A mirror whose input and output devices have the same length keeps its ratio to first order, but
a current set by a voltage on a long device does not. Until these devices are written out as
stacks, every figure that rests on them comes from a long channel that is not the drawn one, and
this stays open.
