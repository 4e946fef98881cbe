# output_buffer: CML into a split-level driver

One 2.8 to 4 mA CML stage on the tank was tried driving the output NMOS gate directly and the PMOS gate through 150 fF, biased from `clk_cmos` through `rhigh`. At the slow corner the pair needs about 0.8 V of gate-source voltage at 125 C, so the tail sits at 0.17 V and the CML swing stays near 0.4 to 0.67 V. `clk_cmos` then reached only 0.05 to 0.88 V with a duty cycle of 39 to 41%, so the driver gate must be given close to 1 V peak to peak before this converter can work.
