# sampler: balance testbench lost its operating point

With two sampler and pump copies, the operating point of `benches/blocks/sampler_balance.sp` failed at typical on the run after a tank phase change ("Timestep too small; initial timepoint: trouble with node clk_b2"), although the same deck had converged with other dummy inverter sizes. The deck now takes its operating point from a transient ramp (`.options optran 1 1 1 10p 2n 0`) with `rshunt=1e12`, as the pump tracking bench does. That cured the typical runs.

With five copies at fast_1p26V_m40C, the three search runs converged, but the final run, in which every copy sits on the same tank phase, failed in the transient ramp and then at its first time point ("trouble with node tank_p1"), so the deck printed no figure at fast. This is not fixed yet. The next settings to try are those the pump tracking bench falls back to (gmin stepping, then a looser reltol), or a deck for each copy as that bench runs.
