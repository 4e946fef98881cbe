# ref_buffer: no low phase at slow on a 0.6 V pp crystal

At slow_1p14V_125C, with the extracted reference buffer and sampler, `vb_xo` from the bias block and the crystal at 0.6 V pp through 50 Ohm with 1 pF of pad, `ref` stayed high 4.89 ns of each 5 ns cycle. Its low phase was a 0.106 ns runt that never fell below 0.18 V, and the pulser gave no pump pulse in eight reference cycles (`benches/ref_phase.sp`, `signoff sim signoff/alsspll.toml ref_phase`). Typical read a 1.25 ns low phase and fast 1.98 ns.

Cause: `vb_xo` came from a 1 um long diode, which sat 0.22 V above the crystal NMOS's turn-on at slow (0.588 V against 0.36 V) and 0.06 V above it at fast, so N1 conducted for about 270 degrees of the sine at slow. The reset then came from an inverter of fixed trip after the crystal's fall and two kit delay cells, which are 1.4 times slower at slow, so P1 pulsed 0.1 to 0.3 ns before N1 turned on again. The block bench fed `vb_xo` from an ideal 0.5 V and read only the high time, so it did not show this.

Fix: the bias block's crystal diode has N1's 0.13 um length, so `vb_xo` follows N1's threshold (0.456, 0.456 and 0.439 V at typical, slow and fast). The reset is timed from the crystal: an `rppd` and MIM lag of 24 degrees feeds a comparator whose NMOS is a twin of a copy of the bias diode, so it trips at `vb_xo` at every corner, and one kit buffer drives the pulse gate. On the extracted cells the low phase is 1.59, 1.25 and 1.85 ns at typical, slow and fast with one pulse a cycle (`signoff sim` runs of `ref_phase`), and 1.30 to 1.77 ns at the crossings on the schematic (block bench, `runs/ref_buffer/CORNER`).

Tried first, on the schematic at slow: the short diode alone left the high time at 3.98 ns (low 1.02 ns before extraction); a fixed-trip comparator with one delay cell spread the high time from 2.86 ns at fast to 3.79 ns at slow, because every stage of it was a gate delay.
