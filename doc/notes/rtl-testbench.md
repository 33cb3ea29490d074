# Logic testbench pitfalls in Icarus 13

Unknown-output check: `$isunknown` on a concatenation of several nets (band, trim and the rest) returned 1 with every bit known, so the check failed on a clean run. The testbenches now XOR-reduce one wire that holds all outputs and compare the result with 1'bx, which is X exactly when a bit is X or Z.

Reset at time zero: a reset held low from time zero gives no falling edge, and the CLK8 domain, whose clock stays off while BIAS_EN is low, kept unknown flops. The testbenches start reset high and drop it at 1 ns, as a power-up reset does. The reset test also drops it from unknown with every clock stopped and checks that every output is known and at its reset value.

Forced PHOK run: the first version of the 64-cycle case started its own PHOK count one REF cycle after hand-off, so it missed one sample that the logic had taken and reported LOCK after 63 cycles. The case now uses the testbench's PHOK count taken on every falling edge.
