# spur: the deck's check and the bench's read split at the tolerance's edge

In a clean-clone CI run at typical, mismatch sample 1, the fifth fit run read 6.400094 GHz in the bench (94 kHz off) and held -9.2 mV, inside the 0.1 MHz and 10 mV tolerances, while the deck's own check read 102.4 kHz from the same crossings and did not close the loop. The bench took the two decisions' disagreement for a failed run, so the spur rows read no value at typical.

Cause: the check in the deck (ngspice `meas`) and the bench's read (linear interpolation of the written vectors) interpolate the tank's crossings differently, about 8 kHz apart over one reference cycle, so a run within that distance of the tolerance can fall on either side.

Fix: the deck prints the frequency error and held value of its check, the decision is the deck's, and the bench fails only when its own read is more than 20 kHz or 1 mV from the deck's (`check_within` in `benches/spur.py`, tested in `tests/test_spur.py`). The same sample then closed at its sixth run, -90 kHz and +8.9 mV (signoff sim of `spur` at typical).
