# output_buffer: no full swing at the slow corner

At ss, 1.14 V and 125 C the self-biased inverters sit near threshold (about 13 uA/um at the trip point), so their gain at 6.4 GHz is about 1.3 with a fan-out of 3. The two CML stages deliver only 0.5 V peak to peak into the converter, so `clk_cmos` never reaches the rails and the duty cycle falls to about 31%. Stronger cross-coupled pairs (2/3 um) only made the converter stick. The converter was replaced by a split-level driver fed from three CML stages.
