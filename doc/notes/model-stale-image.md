# The pump-reference case ran a stale model image

Symptom: after LOCK was made to need 80 PHOK cycles, `make crossings` still failed the slow
pump-reference case with one assertion at each end: at -40 C, N = 20, LOCK at 3.1250 us against
the phase error settling at 3.1290 us, and at 125 C, N = 22, LOCK at 3.1290 us against 3.1530 us.
The second pair is the very figure that the 64-cycle LOCK gave before (rtl-lock-run.md).

Cause: benches/model.py took the model's Icarus image from its folder whenever one was there. The
sign-off runs always start in a new folder, but the pump-reference case keeps its folder between
runs, so it ran the image built at 08:09, from the RTL with the 64-cycle LOCK.

Fix: the model's image is built from the current sources the first time a process asks for it in
a folder, whatever the folder holds (model_image, with a lock for the threads of one bench). A unit
test plants a stale image and checks that it is replaced. The slow pump-reference case was run
again after the fix.
