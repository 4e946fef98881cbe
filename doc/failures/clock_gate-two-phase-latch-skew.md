# clock_gate: two-phase static latches fail on a skewed inverted clock

A static master-slave synchroniser (transmission gate, NOR or NAND with the reset, clocked keeper) was clocked by `clk_cmos` buffered through one inverter and then a second one. In the schematic at typical the second phase lagged the first by 30 to 35 ps, so the transmission gate and the keeper of each latch conducted together and the latches did not flip at slow (ss, 1.14 V, 125 C). Making the true phase with a transmission gate matched to the inverter cut the skew but raised the load on `clk_cmos` to 24 to 32 fF, so the regenerative synchroniser still needs a single-phase design (a sense-amplifier flip-flop, or TSPC with a keeper on each stored node).
