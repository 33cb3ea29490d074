# Bus reset retuned the loop

Symptom: an APB reset alone, with the PLL's reset high, put DIV back to 20, restarted a loop locked at N = 22 and cleared the sticky LOL.

Cause: the register block reset from `rst_n & presetn`, so every configuration register and the RECAL and LOL-clear toggles went back to their reset values, and a toggle that changed looked like a request in the REF domain.

Fix: the configuration (CTRL, DIV, FORCE, THRESH), the crossing toggles and the status synchronisers reset from `rst_n` only. `presetn` now only holds the bus interface idle, so no transfer is taken during a bus reset. The apb_reset case locks at N = 22, sets LOL with a 2 ns step, and then checks that a bus reset, with a DIV write during it, leaves DIV, THRESH, ENABLE, P, LOCK and LOL alone and starts no recalibration.
