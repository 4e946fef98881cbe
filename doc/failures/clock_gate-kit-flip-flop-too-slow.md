# clock_gate: kit flip-flop cannot run at 6.4 GHz

A `sg13g2_dfrbp_1` wired as a divide-by-two and clocked at 6.4 GHz through kit inverters did not toggle at slow (ss, 1.14 V, 125 C) and toggled only for a few cycles at typical, so its clock-to-output plus setup time is longer than one 156 ps period. The synchroniser therefore uses two transistor-level TSPC flip-flops on the rising edge, each with about one stage of delay from clock to output.
