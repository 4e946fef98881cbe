# output_buffer: cross-coupled pair on the last CML stage

A cross-coupled NMOS pair (0.5 to 10 um) sharing the third stage's tail was tried to sharpen the driver gate waveforms at the slow corner. In the schematic at slow_1p14V_125C (6.9 GHz, 0.3 V tank) it took current from the input pair and left the swing at the driver gates unchanged, so `clk_cmos` stayed at 87.7 to 89.2% high against 88.1% without it. The swing there is set by the load resistor and the driver gate capacitance, so the pair was removed.
