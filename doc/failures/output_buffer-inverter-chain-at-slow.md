# output_buffer: inverter chain on the tank too slow at the slow corner

A pseudo-differential chain of three inverters (4/7.2, 6.3/11.3 and 10/18 um, the first self-biased on the AC-coupled tank, keepers at every stage) was tried in place of the CML stages. At ss, 1.14 V and 125 C a fan-out-of-one stage takes 31 ps and an inverter at its trip point has a gain of 0.76 at 6.4 GHz into 30 fF, so with the 46 fF load and wire loads `clk_cmos` reached only 0.02 to 0.59 V at a tank amplitude of 0.5 V, and at 0.3 V the second stage drifted off the driver's trip point and the output stuck. The chain is not used, because at this corner every stage fed with much less than 1 V peak to peak needs resistive-load gain ahead of it.
