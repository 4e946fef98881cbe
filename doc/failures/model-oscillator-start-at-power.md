# model: the oscillator ran as soon as power came

The model's `vco` advanced its phase from the instant `power` rose. The real oscillator's tail gate sits behind 16 kOhm and 15 pF and charges from the bias block with a time constant of about 300 ns, and the tank starts only when the gate crosses the pair's threshold, about half a microsecond later. `clk100` comes from the divider on the oscillator, so the whole sequence, BIAS included, waits for the tank, and the model's lock time read short by that delay.

## Fit

`oscillator_start` in `model/fit.py` runs the oscillator bench's oscillator with its loads and its bias block, whose `en` rises through a kit buffer 5 ns into the run. It runs on band 8 at vmid, where BIAS presets the loop, with the reference running. The run stops by count at 0.9 us, with a maximum step of 20 steps a tank cycle. `vco_start_s` is the time from the enable edge until the tank's differential first reaches a quarter of its amplitude over the last 10 ns of the run. The fit fails if that amplitude is under 0.2 V, if it still moves by more than 15% against the 10 ns before, or if the tank is not quiet before the edge.

Before the start the reference's edges leave about 10 uV of differential on the tank. It then grows to about 0.2 V within 20 ns, and follows the tail gate's slow settling from there. At typical `clk_cmos` from the output buffer already swings 0.14 to 0.99 V when the tank reaches 0.19 V (`runs/start/typ_clk`). A quarter of the final amplitude therefore marks the start, while half of it reads a point on the slow ramp 60 ns later.

| Corner | Start (us) | Differential at the end (V) | CPU (s) | Run |
|---|---|---|---|---|
| typ_1p20V_27C | 0.538 | 0.732 | 283 | `runs/start/typ` |
| slow_1p14V_125C | 0.712 | 0.471 | 213 | `runs/start/slow_1p14V_125C` |
| fast_1p26V_m40C | 0.410 | 0.841 | 330 | `runs/start/fast_1p26V_m40C` |

The earlier runs of the tail filter gave 0.50, 0.54 and 0.38 us (vco-tail-bias-noise.md). Typical and fast agree within 40 ns, while slow now starts 0.17 us later.

## Model

`model/vco.sv` holds the tank still for `vco_start_s` after `power` rises. Power falling stops it at once, and a power pulse shorter than the start leaves it still (`test_oscillator_holds_still_for_its_start_after_power`). With the parameters fitted at typical, the model bench reads a lock time of 6.954 us against 6.42 us before, and `lor_cycles` of 10.42 against 10.6 (`runs/loop/typ_1p20V_27C/model`).
