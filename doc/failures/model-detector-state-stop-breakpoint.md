# Model fit: detector state saved at a stop time moved the held values

The fit's detector lead runs resume from the state that the phase run saves with ngspice's `snsave`. The first version paused the phase run with `stop when time > 11.5n`. At typical the resumed lead runs then held 16 to 24 uV off the whole runs, and the slope at the held zero read 2.6e-5 low (`runs/gaincpu/snaptest`, first try, schematic). The time stop sets a breakpoint at 11.5 ns, so the phase run stepped onto it and every later step fell elsewhere than in the whole runs.

The phase run now pauses with `stop after 7360`, a count of time points, which leaves the steps alone. Its time points then match the whole phase run's, and the resumed lead runs hold within 0.02 uV of the whole runs, with the slope within 1e-8.
