# ss_pump: held common mode reached vctrl through the tails

On the real sampler the held inputs sit near 0.95 V, not at the tank's 0.65 V, because the PMOS switches kick the holds up as they open, and the held common mode moves about 8 mV/ps with the tank phase. The pump's output is one side's current, and the plain 2 um tails, with about 280 kOhm of output resistance, turned the input common mode into 3.5 uA/V of output current (a DC sweep at typical with the pulse held on, `runs/pump/dc/present_typ`). In `benches/pump_tracking.py` that gave a charge per pulse on tracked inputs that differed from held DC inputs at one common mode: `gm_ratio` 0.90 at typical (`runs/pump/track0_typ`) and 0.90 at slow with a gate filter in place (`runs/pump/rc_slow`), and -1.1 uA of offset at 0.95 V. Cascodes on the tails, biased from `casn` like the sink cascodes, cut the common-mode gain to about 0.2 uA/V above 0.85 V, and the same bench gave 0.97 at typical (`runs/pump/casc_typ`). With the degeneration then cut to 28 kOhm it gives 0.974 at typical and 0.944 at slow (`runs/pump/final2_typ`, `runs/pump/final2_slow`). Below about 0.8 V of input common mode at slow the cascodes leave saturation, so the block benches now drive the pump at 0.95 V.
