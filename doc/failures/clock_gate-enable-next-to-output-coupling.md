# clock_gate: enable device next to gate_y pulled the latch down

To discharge the node between the two stacked NAND devices in every cycle, the enable device was placed next to `gate_y` and the clock device at the bottom. In the schematic at slow (ss, 1.14 V, 125 C) each rising clock edge then dropped the source of the 13 um enable device, and its gate capacitance pulled the floating `gate_x` down by about 0.35 V in every high phase. `gate_y` discharged only to 0.4 to 0.55 V and no pulse reached `out`. The clock device stays next to `gate_y`.
