# model: the pump's gm was fitted at the tank's common mode

`pump()` in `model/fit.py` drove the ss_pump bench's cells with held inputs at 0.65 V, the tank's common mode, and the noise budget ran the pump's `.noise` there too. The held inputs sit far higher, because the PMOS switches kick the holds up as they open (ss_pump-common-mode-to-output.md). At slow the pump's tail cascodes leave saturation below about 0.85 V, and at typical the fit read 13.3 uA/V against 12.5 on the block bench at 0.95 V. The loop's margin and bandwidth used the higher figure.

The fit's detector runs now record the common mode of the holds at the held instant, 1.2 ns after the reference edge. A line through the runs around the held zero gives its value there, which is stored as `held_common_v`. The pump's run starts when the detector finishes and drives the cells at that level, and the noise budget's pump runs use it as well. The pump's deck takes about 10 s of CPU, so the fit is about that much longer.

| Corner | Held common mode at the zero (V) | gm there (uA/V) | gm at 0.95 V | gm at 0.65 V | Runs |
|---|---|---|---|---|---|
| typ_1p20V_27C | 1.177 | 12.37 | 12.55 | 13.31 | `runs/gain_typ`, `runs/pump_cm/typ` |
| slow_1p14V_125C | 1.118 | 10.34 | 10.57 | 11.63 | `runs/gain_slow`, `runs/pump_cm/slow` |

The loop-gain bench then gives the following figures from the loop equations, at the two ends of the lock range. The earlier figures are those of the CI run of commit e54a782.

| Corner | Phase margin (deg) | Bandwidth (MHz) | Before (deg, MHz) |
|---|---|---|---|
| typ_1p20V_27C | 59.46, 59.39 | 3.93, 3.47 | 59.4, 59.5 and 4.24, 3.73 |
| slow_1p14V_125C | 59.24, 57.89 | 2.44, 2.03 | 59.7, 58.8 and 2.74, 2.26 |

At slow the bandwidth at the high end of the lock range now lies 1% above the 2 MHz limit.

The detector runs load the holds with MIM copies of the pump's input rather than the pump itself, so their held common mode carries no kick from the pump's own switching. With the real pump and its pulses off, `benches/sampler_kpd.py` reads 1.13 V at typical 1 ns after the edge (sampler-detector-gain-corner-spread.md). The pump-tracking bench, with the real pump on an ideal tank source, reads about 0.95 V in the middle of the pulse (ss_pump-common-mode-to-output.md). The pump's gm changes by less than 3% between 0.95 V and the detector's level, against 9 to 11% between 0.65 V and either.
