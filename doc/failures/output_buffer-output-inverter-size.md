# output_buffer: output inverter too small at the slow corner

With the gate now 74 fF, the split-level driver could not pull `clk_cmos` to the rails at slow_1p14V_125C. In the schematic the NMOS driver gate swung only 0.43 to 0.92 V and the PMOS gate 0.13 to 0.56 V, so both devices conducted through most of the cycle and `clk_cmos` stayed between 0.18 and 0.98 V (7.1 GHz, 0.3 V tank, `runs/buffer/p_v0s71`). An AC-coupled output inverter was added behind the driver, so the driver sees only the inverter's gate and reaches 0.09 to 1.07 V.

A 14/24 um inverter still left `clk_cmos` at 0.20 to 0.88 V, because it could not swing the 110 fF of gate, divider and wire within a half period at this corner (`runs/buffer/p_v1s71`). A 28/48 um inverter reached 11.0% and 90.2% of VDD in `benches/blocks/output_buffer.sp` (`runs/buffer/block_slow`). The inverter is now 36/62 um on 940 fF of coupling, which gives 9.4% and 91.5% with 36 ps edges in the same case (`runs/buffer/final_block_slow_1p14V_125C`).

A chain of two inverters (12/20 um self-biased, then 28/48 um) was also tried, so that the large inverter would take a sharper input. The small inverter could not drive the large one's 100 fF of gate at slow, and `clk_cmos` read 40% duty and 0.02 to 0.88 V (`runs/buffer/p_v10s71`).

The buffer with this output inverter was not kept (`output_buffer-gate-closing-with-square-clock.md`).
