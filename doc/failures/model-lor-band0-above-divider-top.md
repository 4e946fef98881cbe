# model: loss-of-reference bench stalled at slow

The loss-of-reference bench (`model/tb/lor.sv`) locks the model on the centres of bands 0 and 15 at mid window and stops the reference there. At slow_1p14V_125C the fit measured the first TSPC stage's top at 6.7 GHz, and band 0's centre lies at 6.958 GHz. The model's divider stops every output above its top, clk100 with them, so the logic never reached LOCKED, and each of the 24 cases waited out its 30 us limit. Icarus grew by about 12 MB/s to 12 GB over 20 minutes in the CI run of commit 68d6700 before the run was stopped. The growth came from the bench harness's crystal (model-stalled-clock-growth.md).

The bench now checks each band's centre against the divider's top before its cases. A band above it prints that its cases cannot run and counts all 24 as references never flagged, so `lor_cycles` reads 30 us of reference cycles (6523 at slow) and the row fails there. Band 15's cases flag the loss within 10.06 reference cycles at slow (`runs/lor_slow/run`, one minute of CPU). The row stays open with the divider's margin at slow (`signoff/pending`).
