# output_buffer: CMOS predriver too slow at the slow corner

A small split-level predriver pair (5/10 um, keepers across the pair) was placed between the last CML stage and a 12/20 um final driver, to take the driver gates off the CML outputs. The CML outputs then swung 0.7 V, but at slow_1p14V_125C the predriver outputs stayed a sine of 0.13 to 0.80 V and `clk_cmos` stuck near VDD in the schematic, because a predriver that reaches the rails in half a 6.9 GHz cycle at this corner loads the CML as much as the final driver does. The predriver was dropped, and the third CML stage drives a larger split-level driver (21/34 um) directly, with the complementary driver at quarter scale to save its gate load and power.
