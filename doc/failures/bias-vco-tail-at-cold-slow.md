# bias: oscillator tail current falls at the cold slow crossing

The oscillator's tail copies the constant-gm current, which follows 1/(mobility R^2). At the sign-off corners the two cancel well enough: the oscillator draws 2.52 mA at typical, 2.60 mA at slow and 2.62 mA at fast, and the tank amplitude is 0.48 V at all three. At slow_1p14V_m40C the high `rppd` and the cold mobility act together, and the oscillator draws 1.56 mA (0.62 of typical). The tank amplitude drops to 0.38 V, and the detector gain with it, to 24.3 mV/ps against 36.1 at typical (-33%, run folder `runs/kpd/final/slow_1p14V_m40C`).

Over temperature alone at typical the current runs 0.81 to 1.29 of its 27 C value, and the amplitude follows it roughly as its square root (0.44 V at -40 C, 0.55 V at 125 C). This is not fixed yet. The tail current needs a share that cancels the constant-gm temperature slope, such as a Vbe/R current from the kit's HBT, about a third constant-gm and two thirds Vbe/R, or an amplitude regulation with its own stability bench.
