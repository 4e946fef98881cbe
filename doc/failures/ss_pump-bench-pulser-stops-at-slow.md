# ss_pump: pulses stopped at slow in the tracking bench

With `div800` rising 0.7 ns after the reference edge, `benches/pump_tracking.py` at slow_1p14V_125C saw one pulse after `ss_en` rose and none after it (run folder `runs/pump/track0_slow`). At slow the reference buffer holds `ref` high for 4.1 ns, so it is low for only 0.9 ns, and with that `div800` phase no falling edge of `div800` lands in the low phase. The pulser's select flop then never samples `ref` low and never clears. The bench now puts the `div800` rising edge 1.1 ns after the reference edge, which lands a falling edge 0.13 ns into the low phase at every corner and puts the pulse 1.27 to 1.42 ns after the reference edge. The loop can reach the same `div800` phase, so the pulser must be checked against a 0.9 ns low phase of `ref`.

The pulser now arms on the rising edge of `ref` and no longer needs a falling edge of `div800` in the low phase (pulser-misses-short-ref-low.md).
