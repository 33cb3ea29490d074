# Band choice when the search ends on band 0

Symptom: when every band read above the target, the search ended on band 0 and the choice between bands 0 and 1 took band 1, although band 0 was nearer. This showed up while the N = 16 case with band 0 above the target (tests/rtl, `cold_n16_band0`) was being written, before it first ran.

Cause: the choice took T - C(b) as the distance below the target, which assumes that band b read below T. Band 0 is the one band that the search never counts, and it can read above T, so the unsigned difference wrapped to a large value.

Fix: the window comparator now compares absolute distances for both neighbours. `cold_n16_band0` covers it and locks on band 0.
