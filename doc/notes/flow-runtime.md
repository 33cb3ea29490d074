# Flow bench: run time

The logic goes through the stock ORFS flow for ASAP7 on one core (`benches/flow.py`, settings in
`flow/config.mk`). After synthesis it is about 4,400 cells and 720 um^2, of which 894 are
DFFASRHQNx1 flops, the only flop in the kit with an asynchronous reset. Sign-off gives the bench
one core inside a run of about 100 minutes with a 120-minute limit, so we aimed at 20 minutes for
the whole flow.

Detailed routing takes most of the time, and it does not depend much on the floorplan. Its first
two passes reroute the whole block and take about 5 minutes each at every setting we tried, and
the block is clean in its fourth pass. Global routing uses about 7 % of the tracks at 30 %
utilisation, so tracks are not what the router works on. The violations of the first pass (about
1,000) are spacing, end-of-line and short markers on M1 to M3 around the cell pins. Two sites of
padding either side of every cell cut pin access from 70 s to 14 s, in global and in detailed
routing alike, and trimmed the first pass's violations a little, but not the time of the passes.

## Runs

Each run is the whole flow on one core, with other work on the machine (load average about 5 on
8 cores). Times are in minutes, wall and CPU within 1 % of each
other for every step. The first two runs come from the ORFS logs, the third from the bench's own
figures (`python3 benches/flow.py --out <folder>`).

| run | utilisation, density | padding | adders | place | grt | route | total |
|---|---|---|---|---|---|---|---|
| an earlier configuration, not in the history | 50 %, 0.6 | 0 | kit map | | | 61.6 | 74.7 (44.8 CPU) |
| 1, commit 1ef7bf4 | 30 %, 0.40 | 0 | kit map | 0.77 | 1.51 | 12.12 | 15.9 |
| 2, 1ef7bf4 with padding | 30 %, 0.55 | 2 sites | kit map | 0.93 | 0.58 | 11.26 | 14.2 |
| 3, commit 6b99a40 | 30 %, 0.55 | 2 sites | Yosys and ABC | 0.83 | 0.57 | 11.00 | 14.0 |

The steps not listed took 0.2 to 0.4 minutes each (synthesis, floorplan, clock tree, the final
report with fill and GDS, and the timing script). The earlier configuration's route stayed dirty
far longer: 1,129 violations after its first pass and 3,693 s to reach zero, with about 5 minutes
of pin access in each of global and detailed routing.

| run | pin access, detailed routing | passes, s | violations after each pass |
|---|---|---|---|
| 1 | 67 s | 310, 293, 32, 6 | 1095, 23, 8, 0 |
| 2 | 14 s | 311, 278, 45, 10 | 921, 48, 18, 0 |
| 3 | 12 s | 286, 289, 44, 4 | 1106, 64, 10, 0 |

Run 2 is run 1's netlist with the padded floorplan. Its bench step times were not usable, because
a source file changed during the run and the clock-tree step repeated synthesis and placement, so
the table takes each step from its ORFS log.

## Settings that stay

- Utilisation 30 % and placement density 0.55 with two sites of padding. Lower utilisation only
  lengthens the wires, and higher utilisation brought the long tail of the earlier configuration.
- Detailed routing stops after seven passes (iterations 0 to 6). The block needs four, and a
  route that is still dirty after seven is counted as it stands, which bounds a congested run by its passes.
- Global routing passes overflow on to detailed routing (`-allow_congestion`), so a floorplan
  that does not fit ends in counted violations, not in a stop with no figure.

## Congested floorplan (fault)

A congested floorplan must end with violations in bounded time, and the six-pass limit is what
bounds it. Packing the block alone did not do that. At 70 % utilisation and density 0.95 with no
padding (on the tree of commit 6b99a40), global routing still used only 15 % of the tracks, pin
access took 2.2 minutes in each router, and detailed routing went 1874, 152, 142 and 0 violations
in passes of 330, 345, 260 and 111 s. The run took 25.9 minutes and routed clean, so that floorplan
is no fault.

`tests/faults/congested_floorplan.patch` therefore packs the block the same way and also holds
routing, the clock tree and the pins to M2 and M3.

Its first run (tree of commit d07837f, `benches/flow.py --out`) reached detailed routing at 7.7
minutes with 41 % of the M2 and M3 tracks in use and no overflow. Detailed routing went 2796, 951,
951, 388, 216 and 156 violations in passes of 320, 403, 387, 383, 220 and 172 s, and was still
routing (144 violations) when this note was written at 40 minutes into the run, so the bench's
final figure and the whole run's time are not recorded here yet.

The patch then stopped detailed routing after its second pass (iteration 1), and in the sign-off
run of 78adbea the faulted flow took 20.5 minutes, 15.1 of them in detailed routing, and ended with
951 violations. It was the longest of the four faults, so it set the length of the fault phase. The
patch now stops after the first pass (iteration 0). On a scratch copy of 301e2c9 with the patch
applied (`benches/flow.py --out`, nice 5, load average 13 on 8 cores) detailed routing took 8.5
minutes and left 2796 violations, and the whole flow 17.4 minutes (14.5 CPU minutes).
