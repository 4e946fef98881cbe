# clock_gate: two TSPC flip-flops pass a half level into the latch

With two TSPC flip-flops ahead of the low-transparent latch, one `out_en` phase of 16 on the square probe clock at slow (ss, 1.14 V, 125 C) left `first_q` at 0.78 V and then `second_q` at 0.3 to 0.47 V for a whole cycle. The latch output rose late in the low phase, and the first output pulse of that burst was 4.6% wide in the schematic (`runs/gate_fix/probe_d_slow`, `runs/gate_fix/debug_d_slow`, near 44 ns). A TSPC stage has no regeneration apart from its weak keeper, so a partial evaluation is passed on at about the same level.

A third flip-flop (`third_q` driving the latch) absorbed the half level at every phase of the probe testbench (`runs/gate_fix/probe_h_slow`, `runs/gate_fix/probe_l_slow`). It adds one cycle of latency and 21.5 um of clocked gates, and at slow it made the close too slow for the power drop unless the first stage was widened (`clock_gate-synchroniser-close-misses-power-drop.md`). The released gate keeps two flip-flops, so the same hazard remains open for phases that `gate.sp` does not exercise.
