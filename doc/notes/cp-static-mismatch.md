# Charge pump: static phase error with mismatch after the TRIM 63 resize

Symptom: the pump resized for TRIM 63 (commit df918c7, UP source 16 x 8 fins, DN source 16 x 5
fins, folded servo with single-fin mirrors) gave a static phase error of 29.3 ps, worst of 20
seeds at tt (seed 7), against 7.16 ps for the five-bit pump. The RMS over the seeds was 9.4 ps.
Both figures come from the pfdcp bench at tt, schematic (transistors), bias block feeding the pump.

Cause: the error of a seed is mostly (C_X + C_Y) times the servo offset, divided by Icp, where C_X
and C_Y are the capacitances of the two source drains (see the switching-offset note, item 5).
The resize tripled the fins on those two nodes, and the fold added two single-fin mirrors in weak
inversion to the servo's offset. Giving seed 7's draws to one group of devices at a time gave
+14.1 ps for the servo mirrors, +3.6 ps for the servo inputs, +0.6 ps for the sources and
switches and +0.1 ps for the PFD (+29.2 ps with every device). A later seed put +6.1 ps on the two
bias diodes of the pump (IBN and IBP), each a single device whose offset moves every current
mirrored from it, the servo tails included.

Attempts, each 20 seeds at tt on the zero-charge search of the bench (the draws change with the
number of devices, so a seed is not the same sample from one row to the next):

| pump | worst | RMS | mean |
|---|---|---|---|
| df918c7 | 29.3 ps | 9.4 ps | +3.6 ps |
| mirrors split into four devices of 80 nm | 10.1 ps | 6.4 ps | +0.5 ps |
| mirrors four devices of 160 nm, inputs eight devices a side | 13.5 ps | 5.2 ps | +1.5 ps |
| as above, bias diodes split into ten devices | 12.7 ps | 7.0 ps | +2.0 ps |
| as the third row, UP source 16 x 4 fins, DN source 16 x 3 fins | 12.4 ps | 4.9 ps | +2.8 ps |
| as above, bias diodes split into ten devices, UP switch 16 fins | 9.0 ps | 5.2 ps | +1.3 ps |

Fix: the last row is the design (commit 6df0018). The smaller sources give back part of the
headroom at TRIM 63 (the UP current at vdd - 0.15 V falls further below its mid-supply value),
but the locked-point mismatch stays within 5 %. With an RMS near 5 ps, the worst of 20 seeds can
still land either side of 10 ps; the figures of the bench at each corner are in the design page.

The design's bench runs gave 8.97 ps at tt, 9.10 ps at ss_hot and 13.4 ps at ff_cold (worst of 20
seeds, nominal offset 0.84, 0.16 and 2.35 ps). The ff_cold figure misses the 10 ps stretch limit
and stays a listed miss.

## With junction areas

The sign-off run of commit 6875948 (2 uA servo tails, 1 pF on the DN gate, no junction areas)
gave 9.04 / 8.76 / 13.94 ps at tt / ss_hot / ff_cold. With junction areas on every device and the
PFD resized for them (commit e9a7ed4, pfdcp bench standalone, the same 20 draws since no device
was added), the figures are 9.12 / 10.05 / 16.03 ps, with RMS 5.4 / 5.2 / 6.9 ps and nominal
offsets -0.61 / -1.28 / +1.36 ps. The junctions add to C_X and C_Y, so every seed's error grows
with them: seed 8 at ff_cold went from +13.9 to +16.0 ps and seed 2 at ss_hot from -6.6 to
-10.1 ps. No attempt against the wider spread was run. Smaller steering switches or a lower servo
offset are the two handles. The servo mirrors at 1 um, and the attempts that led to them, are in
the static error budget note (doc/notes/cp-static-error-budget.md).
