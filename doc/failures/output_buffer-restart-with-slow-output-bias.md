# output_buffer: output inverter bias recovers slowly after a tank restart

The full-swing buffer biases its output inverter through a 15 kOhm rhigh from `clk_cmos` to the inverter input, which gives 14 ns with the 940 fF coupling capacitor. When the tank stops, the inverter settles at its own threshold, and when the tank restarts the bias has to follow the driver's new average. In `benches/gate.sp` at slow (ss, 1.14 V, 125 C), after the restart at 148.8 ns, `clk_cmos` swung only 0.7 to 1.1 V for about 0.3 ns and then ran at 41 to 46% duty with a 0.9 V top until after 152 ns. In the schematic the gate made a pulse from 149.16 to 149.42 ns before `out_en` had propagated, which counted as a 49th closing, and the following pulses were 10.6 to 39% wide (`runs/gate_fix/full_t_slow`, 1.4 times the output inverter, 50/86 um).

A 500 Ohm rppd bias (0.47 ns) removed the extra burst, but the feedback cut the swing to 0.13 to 1.03 V at slow and the gate's pulses fell to 3.6% (`runs/gate_fix/full_tc_slow`). A 1.5 kOhm rppd bias (1.4 ns) with 23 kOhm to ground for the duty offset also removed the extra burst and kept 0.09 to 1.07 V (`runs/gate_fix/full_ud_slow`, netlist `runs/gate_fix/buffer_d.spice`). The change belongs with the full-swing buffer, which is not released until the gate works on its clock (`clock_gate-latch-enable-late-on-buffer-clock.md`), so it stays open.
