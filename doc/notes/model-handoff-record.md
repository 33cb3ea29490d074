# Model record started one reference cycle after hand-off

Symptom: the first run of benches/model.py stopped on "no DIV edge within half a period of the REF edge" right after hand-off, at every ratio. The first DIV edge in the record came 7.2 ns after hand-off at 5 GHz instead of about 2.8 ns.

Cause: the testbench started recording in its scenario task, which looked for PFD_EN on REF edges. PFD_EN rises on the hand-off edge itself through a nonblocking assignment, so the task saw it one edge later, and the first DIV edge had already gone unrecorded. The nearest recorded DIV edge to the first REF edge was then a whole period away.

Fix: recording starts in the block that prints the hand-off, on the rising edge of PFD_EN. The bench reads phase errors from the first REF edge after hand-off, as the loop bench does for its settling run.
