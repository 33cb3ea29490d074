# Model divider counted ring edges from before its release

Symptom: after the model learnt to skip the ring edges that change no output, the first DIV edge after DIV_RST fell came three ring cycles early (0.6 ns at 5 GHz), against the 14 edges of the divider bench.

Cause: ring edges between two events are counted when the next event wakes the model. When that event was DIV_RST falling, the edges that had passed while the divider was still held were counted after the input change, so they went into the divider's restart count.

Fix: every input change first counts the edges that have passed under the inputs they met, then applies the new inputs. DIV edges of a 2.4 us run now match the edge-by-edge model within 1 fs. Together with an early stop of the Newton iteration, this made the model about five times faster than its first version (2.2 s against 11 s for 2.4 us at 5 GHz). tests/test_model_sim.py checks that the first DIV edge lands within 0.5 ps of the reference edge it was aimed at.
