# clock_gate: stop bench read the first pulse, on a clock short of the rails

The stop bench (`benches/blocks/clock_gate_stop.sp`) took the shortest pulse of each whole run, so it printed 19.96% in all three cases at typical. That pulse was the first one after the gate opened, 1.2 ns before any stop event, and the bench did not see the stops at all. Each case now counts only the pulses that end after its own event: the start of the clock's decay in `stop_no_order_pct`, the rise of `gate_reset` in `stop_reset_pct` and the fall of `out_en` in `stop_ordered_pct`. A case reads 0% when no pulse ends after its event, when none ends before it (the gate was not yet open), or when an edge is not found. The first pulse after opening is printed on its own as `first_pulse_pct`. The ordered case now follows the logic's OFF order, with `gate_reset` 2 ns after `out_en` and the clock's decay 2 ns after that, and every event comes 3.5 ns into the run. The measure is `benches/measures/pulses_after.inc`, with its tests in `tests/test_pulses_after.py`.

The bench's clock is a 6.4 GHz sine through `sg13g2_inv_4` and `sg13g2_inv_8`. The inv_8 cannot swing the gate's clock load at this frequency, so `clk_cmos` is neither sharp nor full swing. Its range with the gate open (2.5 to 3.5 ns) is in the table below, together with the figures of the stop bench (schematic).

| Corner | `clk_cmos`, V | `first_pulse_pct` | `stop_no_order_pct` | `stop_reset_pct` | `stop_ordered_pct` | Run |
|---|---|---|---|---|---|---|
| typ_1p20V_27C | 0.26 to 0.89 | 19.96 | 39.97 | 46.34 | 29.86 | `runs/clock_gate_stop/typ_1p20V_27C` |
| slow_1p14V_125C | 0.44 to 1.00 | 0, no pulse | 0, no pulse | 0, no pulse | 0, gate not open | `runs/clock_gate_stop/slow_1p14V_125C` |
| fast_1p26V_m40C | 0.14 to 0.99 | 37.61 | 42.91 | 42.91 | 41.42 | `runs/clock_gate_stop/fast_1p26V_m40C` |

At typical the first pulse peaks near 0.95 V, and the pulses then widen over about ten cycles to a steady 39.7 to 40.0%, which is all this clock gives. The no-order case therefore reads the steady pulse that ends just after the decay begins, 39.97%, and the last pulse before `clk_cmos` stops high is 46.3%. At fast the first pulse is 37.6% and the steady pulses 41.4%. The decaying clock gives no narrowing pulse at either corner. In the no-order and reset cases `out` is left high at both corners, because `clk_cmos` stops high and the NAND cannot precharge `gate_y`. In the reset case the held reset clears `gate_x` about 0.9 ns after `gate_reset` rises, and `out` still stays high (`runs/clock_gate_stop/explore`, deck `deck.sp`, with the events at 3 ns).

At slow the clock never falls below 0.44 V. `gate_x` rises only from 2.8 to 4 ns, and `out` goes high at 3.65 ns and stays there while the clock runs, because the NAND's precharge device cannot lift `gate_y` against the evaluating stack. In the ordered case `out` falls only at 6.87 ns, 1.3 ns after `gate_reset` rises, which matches the held reset's delay at slow (`runs/clock_gate_stop/explore_slow` for the node waveforms with the clock kept running to 6 ns).

Three stronger kit chains were tried as the clock's source with the gate open (`runs/clock_gate_stop/drive`). `sg13g2_inv_4` into `sg13g2_inv_16` gave 0.52 to 1.23 V at typical and 0.84 to 1.16 V at slow, `sg13g2_inv_4`, `sg13g2_inv_8` and `sg13g2_inv_16` gave 0 to 0.96 V at typical and 0 to 0.43 V at slow, and `sg13g2_inv_2`, `sg13g2_inv_8` and `sg13g2_inv_16` stayed near ground at both. None holds full swing at 6.4 GHz, so the bench keeps its clock. A full-swing stop clock needs a source like that of `clock_gate.sp`, a pulse through 200 Ohm, with a decaying envelope.

## First pulse on a sharp clock

The block bench `benches/blocks/clock_gate.sp` now prints the first pulse after `out_en` rises, with the measure `benches/measures/first_pulse.inc` (tests in `tests/test_first_pulse.py`). It reads the first complete high pulse (`first_high_pct`) and the low gap after it (`first_low_pct`), and prints the shorter as `first_pulse_pct`. Each reads 0% when its edges are missing, or when `out` is not low and still up to the rise of `out_en`. The bench's own drive, a pulse with 36 ps ramps through 200 Ohm, is not full swing with the gate's load either, so the bench runs a second time with 50 Ohm for these figures. The first-pulse figures on the 200 Ohm drive are printed as `rounded_first_high_pct`, `rounded_first_low_pct` and `rounded_first_pulse_pct`.

| Corner | `clk_cmos`, V | 20 to 80% rise, ps | Latency, cycles | `first_high_pct` | `first_low_pct` | `first_pulse_pct` | Run |
|---|---|---|---|---|---|---|---|
| typ_1p20V_27C | 0.01 to 1.19 | 23.0 | 3.64 | 46.46 | 51.52 | 46.46 | `runs/clock_gate/typ_1p20V_27C` |
| slow_1p14V_125C | 0.01 to 1.13 | 22.7 | 5.71 | 39.07 | 57.18 | 39.07 | `runs/clock_gate/slow_1p14V_125C` |
| fast_1p26V_m40C | 0.01 to 1.25 | 23.2 | 3.57 | 48.27 | 51.46 | 48.27 | `runs/clock_gate/fast_1p26V_m40C` |

The same runs on the 200 Ohm drive are below (schematic, both tables).

| Corner | `clk_cmos`, V | 20 to 80% rise, ps | Latency, cycles | `rounded_first_high_pct` | `rounded_first_low_pct` |
|---|---|---|---|---|---|
| typ_1p20V_27C | 0.19 to 1.01 | 52.7 | 4.77 | 46.45 | 51.73 |
| slow_1p14V_125C | 0.16 to 0.98 | 46.5 | 7.82 | 39.43 | 57.13 |
| fast_1p26V_m40C | 0.21 to 1.05 | 59.7 | 3.72 | 46.30 | 52.19 |

On the sharp clock the first pulse is 46.5% at typical and 48.3% at fast, against 20.0% and 37.6% on the stop bench's clock, so the short first pulses of the stop bench come from its clock. At slow the first pulse is 39.1% on either drive, while the pulses after it are 46.2%, 47.6% and then a steady 47.8% (`runs/clock_gate/explore`, deck `sharp_slow.sp`). The loss at slow therefore belongs to the gate itself, as described in `clock_gate-first-pulse-shrinks-at-slow.md`, and leaves the first pulse 0.9% of a period short of the 40% of the `gate_pulse` row. In that run `gate_x` is at 0.62 V at the first clock rise after `second_q` falls, and `gate_y` only dips to 0.87 V without an output pulse. The next rise finds `gate_x` at 1.12 V and gives the first pulse. The first low gap is the longer of the two at every corner, so `first_pulse_pct` is the high pulse.

The gate is not changed. Its first pulse after opening belongs to the open `gate_pulse` row, and the short last pulse of the ordered case is in `clock_gate-ordered-close-runt.md`.
