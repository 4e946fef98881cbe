# clock_gate: first pulses after opening shrink at slow

The gate (TSPC synchroniser, enable half latch, clocked NAND and three driver inverters) runs at a steady duty once it has been open for a few cycles, but the first pulse after it opens is shorter at slow (ss, 1.14 V, 125 C). Every driver node starts from a full rail after a long closed time, so the leading edge of the first pulse is delayed more than its trailing edge at each stage, while in steady operation the nodes swing short of the rails. With the ideal 50% clock the `gate.sp` testbench gave 7.6% at slow against 45.6% at typical.

The output buffer's clock adds two effects. It is rounded and spends only about 35 ps near ground at slow, so the clocked PMOS devices (the latch pull-up that raises `gate_x` and the NAND precharge) conduct for a short part of the low phase, and the first evaluation after opening is partial. Each of the four stages after `clk_cmos` also takes about half a period to swing, so the steady duty moves steeply with the NAND precharge width.

Lower fan-out (driver stages 14/28, 24/48 and 24/46 um, NAND precharge of 28 um against a 20/20 um stack, latch pull-up of 10 um) brought most first pulses at slow to 40 to 47%. However, the steady output is then 60 to 67% high, the low gaps are 31 to 38%, and single pulses and gaps of 3.6 to 7% remain where the gate reopens or closes (schematic, `runs/gate/final_slow_1p14V_125C`). A 31 um precharge centres the steady duty at 46 to 50%, but the first pulses then fall to 25 to 38% (`runs/gate/debug_slow_1p14V_125C`). The first-pulse loss at slow is 15 to 20% of the period, so no precharge width meets 40% for both. A clock with square edges at the gate's input, or a single stage after the enable, is needed, and both need a stronger `clk_cmos` driver in the output buffer (`clock_gate-buffered-internal-clock.md`).
