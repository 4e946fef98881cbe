# clock_gate: first pulses after opening shrink at slow

The single-phase gate (TSPC synchroniser, enable half latch, clocked NAND and three driver inverters) holds 48 to 50% duty at slow (ss, 1.14 V, 125 C) once the gate has been open for a few cycles, but the first pulse after `out_en` rises leaves the driver at 20% of the period or less in the schematic. Because every driver node starts from a full rail after a long closed time, the leading edge of the first pulse is delayed more than its trailing edge at each stage, while in steady operation the nodes swing short of the rails. The `gate.sp` testbench therefore gives 7.6% at slow against 45.6% at typical. The chain needs a lower fan-out at each stage or one stage fewer before slow can reach 40%.
