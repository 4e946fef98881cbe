# model: loss-of-reference bench stalled at slow

The loss-of-reference bench (`model/tb/lor.sv`) locks the model on the centres of bands 0 and 15 at mid window and stops the reference there. At slow_1p14V_125C the fit measured the first TSPC stage's top at 6.7 GHz, and band 0's centre lies at 6.958 GHz. The model's divider stops every output above its top, clk100 with them, so the logic never reached LOCKED, and each of the 24 cases waited out its 30 us limit. Icarus grew by about 12 MB/s to 12 GB over 20 minutes in the CI run of commit 68d6700 before the run was stopped. The growth came from the bench harness's crystal (model-stalled-clock-growth.md).

The bench then checked each band's centre against the divider's top before its cases. A band above it printed that its cases could not run and counted all 24 as references never flagged, so `lor_cycles` read 30 us of reference cycles (6523 at slow) and the row failed there. Band 15's cases flagged the loss within 10.06 reference cycles at slow (`runs/lor_slow/run`, one minute of CPU).

The model's divider now passes a fitted share of the tank's edges above its top, as the real first stage skips cycles there, and the bench runs a band's cases unless that share is zero. The fit takes the top and the share from the real chain, tank-like sines through the output buffer with the open clock gate and the divider on `clk_cmos` (`divider-clock-gate-on-clk_cmos.md`). At slow it divides to 5.01 GHz and passes 0.667 of the input cycles at 5.60 GHz, so the centres of both bands lie above its top (model, `runs/model/slow`, a design run). The 16 SEARCH cases flag the loss within 12.1 to 15.9 reference cycles. LOCKED and HELPER are never reached, because `fb` runs at two thirds of its rate and the helper loop pulls the oscillator up, so those 32 cases count as never flagged and `lor_cycles` reads 6522.89 there. The lor bench took 141 s of CPU there, against 17 s when band 0's cases were skipped. At typical the fit puts the top at 6.76 GHz, below band 0's centre at 6.890 GHz, and band 0's 16 LOCKED and HELPER cases never lock, so `lor_cycles` reads 6459.74 (`runs/model/typ`). They fail as well with the divider bench's finer top of 6.91 GHz in the parameter file (`runs/lor_typ_fine`). On band 0 the helper loop pulls the oscillator above the divider's top, `fb` then runs slow, and the loop holds `vctrl` at the top rail until the sequencer fails (`runs/runaway`, a cold start on band 0 that reaches 7.04 GHz and FAIL). The row stays open at slow and at typical with the divider's margin.
