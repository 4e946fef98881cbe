# sampler: block bench read half the detector gain of the real tank

The block bench `benches/blocks/sampler.sp` drives the tank nodes with ideal sines of 0.4 V around 0.65 V through 300 Ohm and fits one sine through the held values at 0 and plus or minus 10 ps. It gave 13.7 mV/ps at typical. On the real oscillator the tank swings 0.48 V around 0.72 V, which gives the switch more gate drive, and the held value against the edge's place in the tank cycle is flat-topped near plus and minus 410 mV rather than a sine. The slope at the held zero is 27.4 mV/ps, twice the block bench's figure, because the three-point sine fit reads the flattened curve as a smaller sine.

The detector gain is now taken from `benches/sampler_kpd.py`. It walks the reference edge across the real tank's cycle, about 7 ps a reference cycle, and fits a cubic to the held values within 18 ps of each zero. The block bench is kept for the gate skews and the droop. The tank loads come from `benches/blocks/sampler_balance.sp`, which loads the sampler with the real pump.
