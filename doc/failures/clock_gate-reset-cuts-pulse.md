# clock_gate: reset cut the output at any phase

`reset` pulled `gate_x` low and `second_q` high directly. When the logic is reset while the gate is open, `reset` arrives at any phase of the output, so a cut within about 60 ps of a rising edge left a pulse under 40% of the period. The reset now enters through the input gate (`enable_b` is the NAND of `out_en` and the inverted reset), so it closes the gate through the synchroniser exactly as a falling `out_en` does. Because the synchroniser cannot pass anything while the clock is stopped, a reset held past two `sg13g2_dlygate4sd3_1` cells and an `sg13g2_and2_1` (`hold`) still clears the stored state directly. The delay is 0.57 ns at fast and 1.13 ns at slow, longer than the synchroniser's own close, and the path releases within 0.1 ns when the reset falls (schematic, `runs/gate/hold_fast_1p26V_m40C` and `runs/gate/hold_slow_1p14V_125C`).
