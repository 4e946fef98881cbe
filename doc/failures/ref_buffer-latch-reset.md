# ref_buffer: hold latch did not reset at 0.6 V peak to peak

With a 0.5 um latch NMOS on x, an input inverter skewed hard towards a high trip and a 0.1 ns reset pulse from a `sg13g2_dlygate4sd1_1`, XP1 lifted x only briefly and the latch pulled it back low, so `ref` stopped toggling. A 25 ps step limit hid the fault, because the coarse steps let the latch flip. The pulse now comes from a `sg13g2_dlygate4sd2_1`, XP1 is 6 um against a 0.6 um latch NMOS, and the testbench limits the step to 5 ps.
