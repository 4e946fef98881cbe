# pulser: supply current averaged over points

The first testbench took the supply current as the mean of the simulated points, and trap places its points densely at the edges, where the current is high only briefly, so the figure read 79.5 uA instead of 84.9 uA at typical. The testbench now integrates the current over time with the trapezoid rule before it divides by the window.
