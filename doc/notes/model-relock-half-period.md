# Relock record after a 2 ns step

Symptom: the phase error of a relock record (each REF edge to its nearest DIV edge within half a period, with no jump of more than half a period between edges) could not be read for the early step of a hand-made test record. The window held one DIV edge more than REF edges.

Cause: 2 ns is exactly half the reference period. The first REF edge after the step is equally far from two DIV edges, so which one is nearest depends on a few picoseconds of static error, and that edge's own DIV edge can fall into the half period of the next REF edge.

Fix: the relock record starts two REF edges after the step and is still timed from the step (the nominal time of the first shifted edge). The lock definition needs 16 settled cycles at the end, far later than the two edges left out. tests/test_model.py checks the relock time of both signs against a record with a known decay.
