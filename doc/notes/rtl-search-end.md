# Band search end in the logic testbench

Symptom: the testbench let every band search end one or two cycles after its last window, where
only a search that keeps band 15 after its trial ends one cycle sooner. Tightened to that rule,
the check first failed cold_n24_band15, reading 146 cycles where the logic takes 145.

Cause: the testbench timed the search with `cycles`, a counter that another `always
@(posedge ref_clk)` block advances. The block that read it runs on the same edge, in either order
against it, so the reading could come out one cycle long. The logic was right.

Fix: the search is timed with its own edge count, advanced in the block that reads it, and the
check requires exactly two cycles after the last window, or exactly one when band 15 is kept
(tests/rtl/tb_pll.sv, commit f9407c3). Band 15 kept gives 145 cycles, band 0 182 and the other
cold starts 146, and a copy of the logic that holds the band 15 result back one cycle fails the
new check. The testbench's other readers of `cycles` (LOCK, hand-off, TRIM change and PFD enable)
are triggered by logic outputs that change after the clock edge, so they read the count already
advanced.
