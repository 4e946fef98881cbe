# output_buffer: gate testbench fails with the full-swing clock

With the output inverter, `clk_cmos` swings to within 10% of the rails at 49.5 to 51.1% duty at every corner, but the `gate.sp` testbench still fails `gate_pulse`, now at all three corners. In the schematic it printed `min_pulse_pct` 6.0 at typ_1p20V_27C, 12.5 at slow_1p14V_125C and 26.9 at fast_1p26V_m40C, against 43.1, 3.6 and 48.6 with the earlier rounded clock (`runs/buffer/gate_typ_final`, `gate_slow_final`, `gate_fast_final`).

| Corner | Steady pulses, % | First pulse after opening, % | Last pulse before closing, % |
|---|---|---|---|
| typ_1p20V_27C | 45.2 to 47.9 | 43.3 and above | two under 40, lowest 6.0 |
| slow_1p14V_125C | 45 to 48.5 | 31 to 38 at every opening | 15 under 40, lowest 18.0 |
| fast_1p26V_m40C | 46.0 to 48.5 | 45.9 and above | one under 40, 26.9 |

The steady pulses at slow, which were 60 to 67% high on the rounded clock, now meet the row. The failures lie at the gate's openings and closings. The short last pulses are the case of `clock_gate-last-pulse-cut-by-close.md`, whose margin was set on the rounded clock, and the short first pulses at slow are the loss described in `clock_gate-first-pulse-shrinks-at-slow.md`. At slow the restart after the tank's dip near 152 ns adds pulses of 13 to 25% while the gate's output grows over its first cycles, although `clk_cmos` swings from 0.03 to 1.01 V or more from 0.75 ns after the restart.

The clock's duty cannot serve both corners. Without the bias trim (48.7% at typical) the typical run met the row at 40.5%, but at slow the duty of 48% gave steady pulses of 34 to 38% and one missed closing, and at 49.0 to 49.5% typical read 37.5% and slow again missed a closing (`runs/buffer/gate_typ_v15`, `gate_slow_v3b`, `gate_typ_v16`, `gate_slow_v16`). The fix lies in the gate, whose closing and first-pulse timing must be set on this clock.

The buffer with the output inverter was not kept, because it made the gate fail at typical and fast, where it met the row on the rounded clock. `ip/output_buffer.spice` stays in its earlier form until the gate's closing and first-pulse timing are set on a full-swing 50% clock. With the output inverter the divider also divided to 6.67 GHz at slow (`runs/buffer/divider_slow`), against 5.97 GHz on the rounded clock, which is still short of the 7.78 GHz that the divider's row asks there.

