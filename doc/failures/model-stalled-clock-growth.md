# model: Icarus memory grew while clk100 was stopped

The growth came from the bench harness, not from the divider or any other block model. The harness's crystal waited for each edge in a `fork` of a delay and an `@(crystal_generation)`, ended by `join_any` and `disable fork`. Icarus 13 keeps a killed thread on the list of the event it waited for until that event fires, and `crystal_generation` changes only when the crystal is started, stopped or moved. Every reference cycle therefore left two dead threads behind, about 5.4 kB, which is 1.1 to 1.2 MB per simulated microsecond at 200 MHz. The same two lines alone grew by 10.8 MB every 10 us, while the oscillator, divider and clock gate alone stayed at 8.3 MB over 60 us with 104,367 tank edges dropped above the divider's top (`runs/model_clock/repro`).

A normal case restarts the crystal within a few tens of microseconds, which frees the list, so the growth stayed small there. In `model/tb/lor.sv` at slow, band 0 at 7.1 GHz froze the logic in HELPER, so the HELPER case passed its state check at once and `stop_and_count` then waited for a rising edge of `clk100` with no limit. The crystal ran on and was never restarted, and the run grew at about 12 MB/s of wall time (1.18 MB per simulated microsecond) until it was stopped. That matches the 12 MB/s of the CI run.

The crystal now schedules each edge as a delayed thread stamped with the crystal's generation, and a stale edge returns without acting, so no thread waiting on an event is ever killed. The edges are unchanged: the logic bench (369 checks), the step bench and the lock-time and loss-of-reference benches at slow print the same output as before. The waits for `clk100` in `lor.sv` go through the harness task `clk100_rise`, which gives up after the case's 30 us limit. A case whose `clk100` has stopped is printed and counted as a reference loss never flagged, because the logic cannot flag it either.

| Run, slow parameters | Before | After |
|---|---|---|
| Band 0 held above the divider's top, VmRSS after 200 us | 245 MB, rising 1.18 MB/us | 8.9 MB, flat from 11 us |
| Band 15 locked, VmRSS after 60 us | 70 MB | 11 MB |
| `lor.sv` with band 0's cases run, VmRSS | 441 MB at 400 us, never ends | 15 MB peak, ends at 564 us |
| `lor.sv` as committed, peak | 20 MB | 15 MB |
| Logic bench at typical, peak | 96 MB | 37 MB |

The test `test_crystal_memory_stays_bounded` in `tests/test_model_run.py` runs the crystal for 20 us and 220 us and fails if the peak memory differs by 20 MB or more. With the old harness it differs by 216 MB.
