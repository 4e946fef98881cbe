# helper_pump: hand-over cut a pfd pulse at its leading edge

The sequencer drops `helper_en` on a `clk100` edge, and `clk100` and `fb` both come from rising edges of the divider's `q200`. `helper_en` therefore falls a fixed time after a rising `fb` edge, about 0.4 to 0.7 ns by cell delays, inside the pfd's reset pulse. The hand-over bench (`benches/blocks/handover.sp`) runs the pfd, the helper pump, the loop filter and the bias block with the helper loop locked, `fb` 20 ps before or after `ref`, and lets `helper_en` fall from 0 to 1 ns after the `fb` edge in 50 ps steps. Each case's charge on C1 and C2 is taken against a case that drops `helper_en` 2 ns after `fb`, past the pulses.

With the pump as it was, an enable that reached the steering NAND gates while `up` and `dn` were rising let a part-formed pulse through. At slow_1p14V_125C the up switch gate fell fully for about 150 ps while the down switch gate rose only to 0.69 V, so a net up charge reached `vctrl`. The cuts later in the pulse, and those before the pulse reached the pump, only lost the cycle's ordinary correction of 0.1 to 0.35 mV. The figures below come from the schematic.

| Corner | Run folder | Worst settled change of `vctrl` (mV) | Charge (fC) | At `helper_en` phase (ps) |
|---|---|---|---|---|
| typ_1p20V_27C | `runs/handover_unretimed/typ_1p20V_27C` | 0.620 | 16.7 | 262, `fb` late |
| slow_1p14V_125C | `runs/handover_unretimed/slow_1p14V_125C` | 0.967 | 28.7 | 363, `fb` late |
| fast_1p26V_m40C | `runs/handover_unretimed/fast_1p26V_m40C` | 0.603 | 14.6 | 210, `fb` early |

The peak is about 60 ps wide, narrower than the 50 ps grid resolves. A 10 ps sweep from 320 to 420 ps at slow (`runs/fine/slow`, reference case at 2.5 ns) reached 1.26 mV (37.4 fC) at 383 ps, and one from 200 to 300 ps at typical (`runs/fine/typ`) reached 0.73 mV at 272 ps. The hand-over thus failed the 1 mV allowed at slow.

## Fix

The pump now holds its own enable to the fall of `fb`, mid-cycle, while the pulses at the pump end within about 1.2 ns of the rising `fb` edge. A kit `sg13g2_dfrbp_1`, clocked by `fb` through an `sg13g2_inv_1`, takes `helper_en` at each fall of `fb`, and an `sg13g2_or2_1` of `helper_en` and the flop's output enables the pump. The pump therefore turns on with `helper_en` as before and turns off only at the next fall of `fb`. The flop's reset follows `helper_en` through 100 kOhm of `rhigh` and the smallest MIM capacitor (74 fF), squared by an `sg13g2_buf_1`, 5.4 ns (fast) to 7.4 ns (slow) later. The pump is thus off in the operating point whenever `helper_en` is low, and it still turns off if `fb` stops. A reset driven by `helper_en` itself would have passed the fall straight through. `fb` is a new port of `helper_pump`, wired to the divider's `fb` in the top level.

| Corner | Run folder | Worst settled change of `vctrl` (mV) | Charge (fC) | Pump off after `fb` rises (ns) |
|---|---|---|---|---|
| typ_1p20V_27C | `runs/handover/typ_1p20V_27C` | 0.030 | 0.80 | 2.84 |
| slow_1p14V_125C | `runs/handover/slow_1p14V_125C` | 0.012 | 0.34 | 2.97 |
| fast_1p26V_m40C | `runs/handover/fast_1p26V_m40C` | 0.038 | 0.93 | 2.75 |

The pump's enable falls at the same time in every case, within 3 ps, whatever the phase of `helper_en`. What remains is the run's numerical spread. With a 5 ps instead of a 20 ps largest step, one case on each side of the pump as it was moved by 0.013 and 0.016 mV at typical.

The helper pump bench gives the same figures at typical as before (`runs/helper_pump/typ_1p20V_27C` against `runs/helper_pump_base/typ`). The flop's clock inverter adds 4 to 7 ps of load delay to `fb` in the hand-over bench, so `fb` leads by 13 to 17 ps and lags by 24 to 28 ps there. The model's `helper_pump` holds its enable to the fall of `fb` in the same way, with its clear 6.8 ns behind `helper_en`.
