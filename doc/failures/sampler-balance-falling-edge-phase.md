# sampler: load balance moved with the phase of the falling reference edge

The tank load with the sampler tracking depends on where in the tank cycle the falling reference edge lands. At that edge the dummy leaves and the sampler returns with its held charge, and the charge shared at that instant shifts the level of the coupled switch inputs for the whole tracking phase. The shift is opposite on the two sides, so it reaches the differential load only through its square, and the difference repeats every half tank period. On `benches/blocks/sampler_balance.sp` at typical with the 7.08 fF dummy copy, falling edges 3010, 2991, 2971 and 2952 ps after the sampling edge gave 0.34, 0.24, 0.15 and 0.26 fF.

The falling edge is set by the reference buffer's high time, not by the loop, so a bench at one phase can read anywhere in that range. The bench therefore runs four copies whose falling edges step by an eighth of a tank period over half a period, and the row takes the largest difference. The held zero moves with the same phase, by up to 26 mV of held differential (under 1 ps), which the bench accepts up to 30 mV.
