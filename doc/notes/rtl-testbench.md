# Logic testbench pitfalls in Icarus 13

Unknown-output check: `$isunknown` on a concatenation of several nets (band, trim and the rest) returned 1 with every bit known, so the check failed on a clean run. The testbenches now XOR-reduce one wire that holds all outputs and compare the result with 1'bx, which is X exactly when a bit is X or Z.

Reset at time zero: a reset held low from time zero gives no falling edge, and the CLK8 domain, whose clock stays off while BIAS_EN is low, kept unknown flops. The testbenches start reset high and drop it at 1 ns, as a power-up reset does. The reset test also drops it from unknown with every clock stopped and checks that every output is known and at its reset value.

Forced PHOK run: the first version of the 64-cycle case started its own PHOK count one REF cycle after hand-off, so it missed one sample that the logic had taken and reported LOCK after 63 cycles. The case now uses the testbench's PHOK count taken on every falling edge.

Local queue in a task: Icarus 13 crashed with a segmentation fault at time 0, before any case started, when an automatic task declared a local `real` queue and walked it with `foreach`. The phase-settling check now keeps its queue at module level and uses index loops.

Status lag: with the flags crossing as one word, STATUS lags by up to four PCLK cycles instead of two or three, and the stopped-reference cases read STATUS.REF_STOP as clear right after REF_STOP rose. Those cases now wait four PCLK cycles before the read, as any software must.
