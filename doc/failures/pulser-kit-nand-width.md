# pulser: kit NAND3 shortened the pulse

The first gate was a kit `sg13g2_nand3_1` driving the pass gate and the two output inverters, and the pulse came out 82 ps (13%) shorter than the div800 high phase at typical, because the three 0.74 um NMOS in series fell much more slowly than the single PMOS rose. The gate is now drawn from transistors, with 2 um NMOS in the stack and the div800 PMOS sized (1.6 um) so that both pulse edges see the same delay, which holds the width error under 3 ps at the three sign-off corners.
