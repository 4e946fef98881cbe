# clock_gate: buffered internal clock with a single gated stage

To leave only two stages that start from rest when the gate opens, the synchroniser, latch and NAND were moved onto an internal clock made by two always-running inverters from `clk_cmos`, and the NAND drove a single 24/46 um output inverter. The NAND then needed 36 um devices and the internal clock carried about 110 um of clocked gates. In the schematic at slow (ss, 1.14 V, 125 C) the two inverters could not swing that load within a half period from the output buffer's rounded clock. With the first inverter at 16/32 um its output reached only 0.88 V, and with 12/40 or 14/36 um the internal clock stayed above 0.3 V or below 0.9 V for most of the period, so `out` stuck high or gave pulses of 0.3 V. A first inverter large enough for a fan-out below 2 would load `clk_cmos` with about 130 fF, twice what the output buffer is sized for.
