# sampler: balance testbench lost its operating point

With two sampler and pump copies, the operating point of `benches/blocks/sampler_balance.sp` failed at typical on the run after a tank phase change ("Timestep too small; initial timepoint: trouble with node clk_b2"), although the same deck had converged with other dummy inverter sizes. The deck then took its operating point from a transient ramp (`.options optran 1 1 1 10p 2n 0`) with `rshunt=1e12`, as the pump tracking bench does. That cured the typical runs.

With five copies at fast_1p26V_m40C, the three search runs converged, but the final run, in which every copy sits on the same tank phase, failed in the transient ramp and then at its first time point ("trouble with node tank_p1"), so the deck printed no figure at fast. On the extracted sampler the first search run failed the same way at typical, with NaN on every node of copy 5, whose tank started 0.24 V and 1.2 V a side. The tank sources started on their phase at time zero, so the operating point had to be found with each tank near a different point of its swing, and it converged or not with the fifth digit of the searched phase.

Each tank source now starts at its falling zero and sits at the common mode before it (`SIN` with the zero as its delay), so every copy and every search pass has the same operating point, with the tanks at 0.72 V. The waveform from the zero on is the one that the phase gave before. The extracted sampler then ran at all three corners (runs/balance/extracted_a), with no change of step, tolerance or method.
