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
