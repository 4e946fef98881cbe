# Loop bench: the settling run needs the disabled helper pump

The helper pump is disabled in lock and touches the loop only through its off switches and the dump follower's gates on `vctrl`, so it looked as idle as the pfd and the tune monitor that the settling run already leaves out. It is not. Disabled, it puts 67 fF on `vctrl` at typical and fast and 72 fF at slow, about 4 % of C2, and draws 0.44 nA from `vctrl` at slow against under 2 pA at the other corners (runs/loopcpu/helper_load, schematic, `vctrl` at 0.58 V). It also took about a quarter of the run's time a point (61.7 s against 83.9 s of analysis for the same 40 ns side by side, runs/loopcpu/diag). The tune monitor, which the run leaves out, puts 12 fF and under 1 pA on `vctrl`.

Left out of the settling run, it moved the figures as below. The typical run is `benches/loop.py --only settling` (runs/loopcpu/nohelper_typ). The slow and fast runs are the sign-off's settling decks of the same code less the `Xhelper` line (runs/loopcpu/ci_nohelper_slow and ci_nohelper_fast), read with the bench's measures against the sign-off run's model column. The rows with the helper pump come from runs/profile/loop_typ at typical and from the sign-off run of 57df192 at slow and fast, on the same bench code.

| Corner | Wait before the step | settling_error_ps | step_error_pct |
|---|---|---|---|
| typical, with the helper pump | 276.2 ns | 0.1273 | 8.67 |
| typical, without | 266.2 ns | 0.1271 | 8.64 |
| slow, with | 286.2 ns | 0.2208 | 20.08 |
| slow, without | 286.2 ns | 0.2191 | 20.18 |
| fast, with | 596.2 ns | 0.1295 | 8.11 |
| fast, without | 626.2 ns | 0.1314 | 8.60 |

The step error rose at slow and fast, and at fast the run waited 30 ns longer, so the settling run keeps the helper pump.
