# 2/3 cell lost its modulus pulses after the stack nets got wire loads

Symptom: with 0.15 fF on every internal net of div23, stack nets included, the chain stopped
dividing. At tt and 4 GHz the bench read 128 input edges between DIV edges at N = 16, 66 at
N = 18 and 38 at N = 22; the third and fourth cells dropped MODOUT pulses, so most chain cycles
ended without a DIV edge. Run: `benches/divider.py --corner tt` (schematic, transistors), and a
four-cell deck at 4 GHz with a pulse source that printed the MOD and CK edges of every cell.

Cause: charge sharing into dynamic nodes, which the new stack capacitors made large enough to flip
a state.

1. The output stage of each TSPC flop had the stage-2 device at the output and the clock device
   below it. While the clock was low the output floated and shared its charge with the stack net
   under it, and a stored high sagged from 0.70 V to about 0.60 V within one low phase of the
   third cell (1 GHz).
2. In the modulus flop the swallow path had MODOUT at the top of its stack and P at the bottom.
   With P low, the net between them kept whatever it last saw. When MODOUT rose just after a
   clock edge it joined that net to B1, which had to stay low for the whole high phase, and
   lifted B1 to about 0.14 V. The stage-2 device then leaked B2 down over a nanosecond, and
   MODB flipped high without a clock edge (cell 3 fell from the modulus state to the plain one).

Fix: the stack order, not the sizes.

1. Every output stage now has the clock device at the output, so the output is cut off from its
   stack while the clock is low. The same change went into the prescaler.
2. In the B1 pull-down the static P device sits at the top of the swallow path, and the slow
   MODIN device at the top of the modulus path (then MODB, then OUTB). A stack net can then only
   join B1 while it is already at B1's level.

After the fix every ratio from 16 to 24 divides at 4 to 9 GHz at tt, ss_hot and ff_cold.
