# clock_gate: half-level enable gives a short first pulse at fast

At fast (ff, 1.26 V, -40 C), an `out_en` edge close to the sampling edge left the second TSPC flip-flop output at 0.3 to 0.5 V for a whole cycle, and the clocked-inverter latch passed an enable of about 0.9 V. The gate then made a partial pulse that the driver chain did not clear, and the next output pulse was only 32% of the period wide. A weak keeper was then placed on the evaluating node of each TSPC flip-flop, which settles a half-level store, and the gate was made a clocked NAND whose enable can only rise while the clock is low. In the schematic at fast the shortest pulse in `gate.sp` is now 46.8% of the period.
