# clock_gate: TSPC output glitch at slow with minimum devices

With 0.5 um devices the evaluating node of each TSPC flip-flop fell about 40 ps after the rising clock edge at slow (ss, 1.14 V, 125 C), so the clocked output stage discharged the stored high before that node had fallen and `first_q` glitched low for most of the high phase. The evaluating stack was widened to 2 um, the output pull-down kept at 1 to 1.5 um and the series pull-ups of the input stage widened to 1.5 um, which lets each stage complete within one 78 ps half period at slow.
