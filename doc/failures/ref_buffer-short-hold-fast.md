# ref_buffer: hold time under 3 ns at the fast corner

With one `sg13g2_dlygate4sd3_1` between the crystal inverter and the pulse, `ref` stayed high for only 2.91 ns at fast_1p26V_m40C, because the gate delays shrink while the crystal timing does not. Two delay cells in series now set the reset about 0.8 ns after the crystal falls, which gives 3.21 ns at fast and 4.15 ns at slow.
