# ref_buffer: block bench read the fall of the cycle before

After the driver was widened, `ref` stayed high for 4.22 ns at slow_1p14V_125C, so its fall from the cycle before came just after 14.5 ns, where the block bench started to look for both edges. The bench then read a high time of -0.78 ns and a fall time of -4874 ps at 0.6 V peak to peak. The falls and the fall times are now looked for from 16 ns, after the rise near 15 ns, which gives 4.22 ns and 126 ps there (schematic, runs/ref_buffer/slow_1p14V_125C).
