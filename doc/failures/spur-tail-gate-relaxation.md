# spur bench: held differential drifts after the loop closes

The first closed runs at typical (extracted sampler and reference buffer, mismatch samples 1 and 2, `signoff sim signoff/alsspll.toml spur --corner typ_1p20V_27C --samples 2`, runs/spur_sim_typ) read spurs of -63.3 and -72.9 dBc, but the held differential moved steadily over the eight measured cycles, from -67 to -192 mV and from -10 to -44 mV, against 20 mV of spread. `vctrl` moved by under 2 mV in those cycles, while the tank's frequency rose by 0.3 to 0.65 MHz.

The same deck of sample 2 run on with the loop left open and `vctrl` held (runs/spur_diag/open.sp) rose by 1.0 MHz over 60 ns, so the drift is the oscillator's own. The oscillator's tail gate sits behind its 16 kOhm and 15 pF filter (240 ns), and the run started it at the mean of the bias diode's node, which the previous run had read. Start-up kicks it about 1.2 mV above that mean within the first 10 ns (458.18 mV against 456.95), and it then relaxes by about 0.02 mV a reference cycle, which raises the tail current and the frequency by about 1 MHz over the window. The loop, about 4 MHz wide, trails such a ramp by several ps.

Each fit run now starts the tail gate below the diode node's mean by the offset that the previous run showed over its last reference cycle before the check, so the gate sits at the mean after the kick, and the fit runs print that offset.

The fit also read a pull of the frequency by the held value between its runs, which the level then allowed for. With the tail gate started right, that pull read the gate's leftover relaxation: at typical with mismatch sample 1 it came out at the 10 kHz/mV clip, and three runs stalled 0.23 to 0.33 MHz off with -15 to -21 mV held (runs/spur_sim_typ2). The level now aims at 6.4 GHz alone.
