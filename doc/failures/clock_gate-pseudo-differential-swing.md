# clock_gate: pseudo-differential clock chain lost swing at fan-out 2.5

A pseudo-differential clock chain was tried, with the complement made by an inverter and the true rail by a transmission gate from `clk_cmos`, cross-coupled inverters at every stage and a fan-out of about 2.5. In the schematic at typical the transmission-gate rail had 45 ps edges against 32 ps on the inverter rail, the rails drifted to 40% and 69% duty, and the cross-coupled pair after them held the gate clock low. The chain needs a fan-out near 1.5 a rail and weaker cross-coupled pairs, which roughly doubles the clock power against the single-ended chain, so the duty-restoring path is still open.
