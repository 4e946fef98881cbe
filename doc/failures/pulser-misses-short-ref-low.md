# pulser: missed a short low phase of ref

The select flop sampled `ref` itself on each falling edge of `div800` and cleared only when one of those edges found `ref` low. At slow_1p14V_125C the reference buffer holds `ref` high for 4.1 ns, so `ref` is low for 0.9 ns, less than the 1.25 ns period of `div800`. At some `div800` phases no falling edge landed in the low phase and the pulser stopped after its first pulse (ss_pump-bench-pulser-stops-at-slow.md). In the loop bench's settling run at slow (CI run of commit 942f89c) the delay then fell only from 9.8 to 8.9 ps in the 0.45 us after the 10 ps reference step, and `step_error_pct` read 111.

A kit `sg13g2_dfrbp_1` with D tied high is now clocked by `ref`, and the select flop samples this arm flop instead of `ref`. Select clears the arm flop through its reset input together with `ss_en`, so select is high for one `div800` period and only the rising edge of `ref` matters. Both pulse edges still come from `div800` through XN1 and XP1, and the gate and output stages are unchanged.

## Results

`benches/blocks/pulser_boundary.sp` sweeps `div800` over a whole period in ten steps with `ref` high for 4.1 ns and with `ref` low for 4.1 ns, four reference cycles each, and then in 25 ps steps from 0.65 to 1.05 ns across the selection threshold. Every sweep gives one pulse per reference cycle with no missing or extra pulses at all five corners. The figures come from the schematic.

| Corner | Run folder | Pulse start after `ref` rises (ns) | Latest pulse end (ns) | `ref` high (ns) | Clear after / before the sampling edge (ps) |
|---|---|---|---|---|---|
| typ_1p20V_27C | `runs/pulser_fix/pulser_boundary_typ_1p20V_27C` | 1.03 to 2.28 | 2.90 | 3.55 | 480 / 735 |
| slow_1p14V_125C | `runs/pulser_fix/pulser_boundary_slow_1p14V_125C` | 1.10 to 2.35 | 2.97 | 4.08 | 675 / 392 |
| fast_1p26V_m40C | `runs/pulser_fix/pulser_boundary_fast_1p26V_m40C` | 0.87 to 2.12 | 2.74 | 3.21 | 343 / 839 |
| slow_1p14V_m40C | `runs/pulser_fix/pulser_boundary_slow_1p14V_m40C` | 1.22 to 2.47 | 3.09 | 3.57 | 669 / 553 |
| fast_1p14V_125C | `runs/pulser_fix/pulser_boundary_fast_1p14V_125C` | 1.02 to 2.27 | 2.89 | 3.82 | 428 / 791 |

The latest start (`delay_worst_ns`) is the earliest plus one `div800` period, because the phase that just misses the threshold waits a whole period. The latest end adds the pulse width from the `pulser` testbench at the same corner (`runs/pulser_fix/pulser_CORNER`). The `ref` high time is the shorter of the reference buffer's two input swings (`runs/fit/steps`, `runs/fit/slow_first`, ref_buffer-short-hold-fast.md and `runs/pulser_fix/ref_buffer_CORNER` for the crossings). Every pulse therefore ends at least 0.47 ns before `ref` falls, so it stays inside the sampler's hold phase. The arm flop adds its clock-to-output delay, so the pulse lands about 0.25 ns later than it did before the change.

The clear reaches the arm flop at least 0.34 ns after the select flop's sampling edge, well past the kit flop's hold time, and at least 0.39 ns before the next sampling edge, so select takes the arm exactly once. The clear is released at least 1.77 ns before the next rising edge of `ref` (slow_1p14V_m40C).

Within a few ps of the threshold the select flop resolves late and shortens the pulse, by 12.8 ps at slow_1p14V_125C in the first cycle after `ss_en` rises. A flop sampling `ref` directly had the same window at its own threshold.

The pulser draws 103 uA at typical in the `pulser` testbench (`runs/pulser_fix/pulser_typ_1p20V_27C`) against 84 uA before (`runs/pulser_fix/base_typ_1p20V_27C`). While disabled it draws 6.0 uA instead of 1.9 uA, because `ref` keeps clocking the arm flop.

## Loop

The settling run at slow (`python3 benches/loop.py --corner slow_1p14V_125C --only settling`, `runs/pulser_fix/loop_slow`) now follows the step. The delay falls from 10 ps to zero within 125 ns, `settling_before_step_ps` reads 0.166 and `settling_error_ps` 0.217, and `step_error_pct` reads 20.8, just above the 20% limit of `model_agreement`. Every reference cycle after the step shows the pump's step on `vctrl` 1.25 to 2.0 ns after the reference edge, and it shrinks smoothly with the error, so no pulse is missing. The transistor loop settles faster than the loop equations: the charge per pulse, estimated from the step of `vctrl` across C2, is about a third larger than the fitted detector and pump factors give for the same error. The remaining difference is therefore most likely in those factors rather than in the pulser.

The detector's fit took its slope as a line through the held values at leads of about -10, 0 and +10 ps. The held characteristic bends over that span and the loop locks at its zero, near -4 to -5 ps, where it is steeper. At slow the line read 16.8 mV/ps and the slope at the zero 18.8. `model/fit.py` now fits a parabola through the three points and takes its slope at the zero. Recomputed from the same settling run (its `step_comparison.txt`), the step error falls to 14.8% at slow, and from 8.4 to 6.8% at typical (the settling run of `runs/ci_time/settling_16_steps.out`, its comparison in `runs/ci_time/settle16`).
