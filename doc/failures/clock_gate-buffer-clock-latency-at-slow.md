# clock_gate: synchroniser too slow on the output buffer's clock at slow

With `clk_cmos` taken from the output buffer on a tank-like source, the clock at slow (ss, 1.14 V, 125 C) is rounded and stays below 0.3 V for only about 35 ps of each period. The clocked PMOS devices of the TSPC input stages (1.5 um) and the precharge devices (1 um) then charged their nodes over two or three low phases, and the first flop's output dipped to 0.5 V in every high phase. In the schematic `out_en` took about nine output cycles to open the gate, and the gate never reopened within the 0.8 ns between two `gate_reset` pulses of the `gate.sp` testbench. The input pull-ups were widened to 3.5 um, the precharge devices to 2.5 um, the evaluating stacks to 3.5 um and the second flop's output stage to 3 um. The latency is now four to five cycles at slow.
