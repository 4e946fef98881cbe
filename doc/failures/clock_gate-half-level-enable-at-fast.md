# clock_gate: half-level enable gives a short first pulse at fast

At fast (ff, 1.26 V, -40 C), an `out_en` edge close to the sampling edge left the second TSPC flip-flop output at 0.3 to 0.5 V for a whole cycle, and the clocked-inverter latch passed an enable of about 0.9 V. The gate then made a partial pulse that the driver chain did not clear, and the next output pulse was only 32% of the period wide. This is still open: the latch needs a regenerative keeper so that it resolves a half level before the clock rises, or the synchroniser needs a third stage.
