# clock_gate: gating at the last stage leaves the enable unsettled

A variant placed the gate at the last stage: one always-running inverter from `clk_cmos` clocked the synchroniser, the enable half latch and a clocked NAND (24 to 34 um devices), and a single 18/40 um inverter drove `out`. In the schematic at slow (ss, 1.14 V, 125 C) every node after the gate then swung rail to rail with 44 to 56% output duty. However, the half latch could not pull the large enable device fully up within one 78 ps low phase, so the first evaluation discharged `gate_y` only partly. Widening the latch loaded the second TSPC output, and a charge left on the node between the clock and enable devices slowed the first evaluation. As a result, `gate.sp` gave 7.0% at slow, 22.3% at typical and 24.6% at fast, and the third revision was kept. Before this arrangement can work, the enable must be buffered so that it settles within the low phase, which a half latch alone cannot guarantee.
