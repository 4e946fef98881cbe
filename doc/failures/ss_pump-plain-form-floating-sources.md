# ss_pump: plain form with switched tails lost gain after tracking

A trial of the plain form, with the pair's tails and the PMOS sources switched on by the pulse alone, gave 28.0 uA/V from the charge per pulse on tracked inputs against 33.6 uA/V on held DC inputs at the same differential (`gm_ratio` 0.83, `benches/pump_tracking.py` at typical, pulse 1.33 ns into the hold, run folder `runs/pump/plain_typ`). Between pulses the pair's sources float, so the gate peaks of the tracked tank charge them through the input devices, and each pulse then starts from a source level set by the tank swing rather than by the held value. The held inputs leave the sources near the higher gate instead, and the charge that recharges them after each pulse also depends on the sign of the held difference. The tails stay on all the time, so the sources never float.
