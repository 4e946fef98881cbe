# clock_gate: kit inverters in the testbench skewed the clock duty

The testbenches drove `clk_cmos` from an ideal 50% pulse through `sg13g2_inv_4` and `sg13g2_inv_8`, which gave 56% duty at slow (ss, 1.14 V, 125 C) in the schematic, outside the 48 to 52% the output buffer delivers. Part of the slow-corner collapse of the gate came from this input. The `gate.sp` and `clock_gate.sp` testbenches now drive `clk_cmos` from a pulse with 36 ps ramps and a set duty (`clock_duty`) through 200 Ohm, which holds 50% and about 22 ps edges (20 to 80%) at every corner.
