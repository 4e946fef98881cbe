# divider: near its top the chain's verdict depends on its start

Each `divider_margin` deck starts from an operating point with `clk_cmos` held low, so the output buffer's AC-coupled driver begins at a duty of about 0.70 and settles to 0.51 over about 25 ns. Near its top the first TSPC stage passes two of three input cycles while the duty settles, and then either falls into a clean divide by 16 or stays in the skip mode. At typ_1p20V_27C it divides cleanly from 19 ns at 6.91 GHz and settles on every other cycle at 7.00 GHz. At slow_1p14V_125C it divides cleanly from 19 ns at 5.03 GHz and from 27 ns at 5.12 GHz, stays in the skip mode to the end of the run at 5.21 GHz, and leaves it at 34 ns at 5.30 GHz, 4 ns after the count starts (schematic, `runs/divider/before_typ` and `before_slow`). The verdict at 5.30 GHz rests on that one skipped cycle.

At fast_1p26V_m40C the chain's delay is still falling after the warm-up at 8.63 GHz. Its `div400` periods last 15.5 to 15.9 input cycles, so one `fb` period rounds to 31 cycles and the run fails, while the runs at 8.37, 8.45 and 8.54 GHz pass and set `divider_margin_pct` to 23.75 (`runs/divider/after_fast`). A run at 8.97 GHz divides cleanly (`runs/divider/bisection_fast`). A bisection on the same grid probes 8.97 GHz instead of 8.63 GHz and reads 30.00 %.

A deck that steps the input through 5.12, 5.21 and 5.30 GHz after one warm-up gave the same verdicts as the separate decks by another path. The stage divided cleanly at 5.12 GHz, lost the divide within 9 ns of the step to 5.21 GHz, and passed about three of four cycles at 5.30 GHz (schematic, `runs/divider/duty/s1`). At typical the stepped deck through 6.83, 6.91 and 7.00 GHz passed, passed and failed, as the separate decks do (`runs/divider/duty/t1`). At fast the stepped deck through 8.28, 8.63 and 8.97 GHz passed at all three, where the separate deck at 8.63 GHz fails (`runs/divider/duty/f1`), so stepped decks would move `divider_margin_pct` at fast. After a step up the driver's duty first dips, by 0.001 for a 9 % step and by 0.007 for a 40 % step, and then settles 0.002 and 0.006 above its old value with a time constant of about 8 ns (`runs/divider/duty/e1` and `e2`).

Cause: just above its top the first stage holds either a clean divide or a skip mode, and which one it holds, and how far its delay has settled, depends on how it got there. A stepped deck measures how far a dividing chain can be pushed, and a separate deck whether a chain started at the frequency has settled into the divide by the count. Fix: none in the chain, which waits for the clock path's redesign (`divider-clock-gate-on-clk_cmos.md`). The bench and the model fit keep one deck with its own 30 ns warm-up for every probe of their searches. They save runs by ending a round of the search at its first failure, and the bench ends each run after the last edge its count judges.

The verdict just above the top also depends on the time step. At slow_1p14V_125C at 5.12 GHz the chain divides at 40, 50 and 100 steps a cycle, but at 30 and 25 steps, and at 25 steps under `trtol=1`, it skips single input cycles after the warm-up (`div400` periods of 16, 17, 17 and 19 cycles at 25 steps) and fails (schematic, `runs/divcpu/exp40_slow`, `exp100_slow`, `exp30_slow`, `exp25t1_slow` and `t25/after_slow`). With every deck at 25 steps the bench read -28.75 % at slow against -27.50 %, and -1.25 % at typical as at 50 steps (`runs/divcpu/t25`). At fast the run at 8.97 GHz and 25 steps holds 30 cycles in its first `div400` period and fails (`runs/divcpu/exp25_fast`), where at 50 steps it divides. The bench keeps 50 steps a cycle, where the slow corner's top agrees with 40 and 100. At 25 steps the model fit's chain runs found the same tops at all three corners, but the shares of the failing probes moved: 0.333 against 0.667 at 5.20 GHz at slow, and 0.500 against 0.748 at 8.79 GHz at fast (`runs/divcpu/chain_after_slow` and `chain_after_fast`, against the CI run of 57df192). So the fit's chain runs keep the bench's 50 steps a cycle too, and take only the stop at their judged edges.
