# clock_gate: slow synchroniser close misses the power drop at slow

In `benches/gate.sp` each reset with `en` falling gives the gate 1.5 ns to close before `en` returns, and the power enable must drop in that window. With the released first TSPC stage (`XMF19` and `XMF110` at 1 um, 2.5 um precharge) on the full-swing buffer clock, `first_q` fell over three cycles at slow (ss, 1.14 V, 125 C), because the 1 um stack pulls its 5.5 um load down only partly in each high phase and `first_y` precharges slowly. The second stage then sampled a half level and lost another cycle. In the schematic the gate closed 1.35 ns after `gate_reset` rose, `open` fell as `en` returned, and the run dropped power 2 times against 17 (`runs/gate_fix/full_l_slow`, `runs/gate_fix/debug_full_slow`).

Widening the first stage (`XMF14` to 4 um, `XMF18` to 2 um, `XMF19` and `XMF110` to 2.5 um) brought all 17 drops at slow (`runs/gate_fix/full_ud_slow`, and `runs/gate_fix/full_t_slow` with the second stage's output widened as well). Placing the clock device at the bottom of each TSPC stack, to avoid charge sharing into the evaluating node, made the close slower and gave 12 drops (`runs/gate_fix/full_r_slow`). The widened stages are part of the candidate in `clock_gate-latch-enable-late-on-buffer-clock.md` and are not in `ip/`, where the released gate still runs on the rounded clock.
