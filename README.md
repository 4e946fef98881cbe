# alsspll

alsspll is a 6.4 GHz sub-sampling PLL on IHP SG13G2 that clocks a high-speed data converter. It multiplies a 200 MHz sine crystal reference by 32 at 1.2 V plus or minus 5%, from -40 to 125 C. A PMOS track-and-hold samples the LC tank directly at the rising reference edge, with no buffer and no divider in the locked loop, so detector and pump noise are not multiplied by N squared. Dummy samplers clocked by the inverted reference keep the tank load constant. A divider, PFD and pump form a frequency-locked helper that pulls the oscillator into range and is then switched off.

```
 xo ──> ref_buffer ──ref──> sampler <══ tank_p/n ══ vco ═══ coil (pi model)
            │                  │ sample_p/n         │  ^ vctrl   ^ band[3:0]
            │             ss_pump <── pulser <──────┤  │          │      (pulser also takes div800)
            │                  └──────────> loop_filter <── helper_pump <── pfd <── fb
            │                                 │  ^ preset       ^ helper_en       │
            │                          tune_monitor ──> above_mid, out_of_window  │
            ├──> phase_monitor ──> ref_slow, ref_missing, in_window               │
            │                                                                     │
 tank ══> output_buffer ──clk_cmos──> clock_gate ──> out (6.4 GHz)                │
                          └──> divider: 4 x tspc_stage ──400M──> kit /2 ─fb 200M──┘
                                                                  └─> kit /2 ─> clk100 ─> logic
```

Every analog block is a hand-written SPICE subcircuit of kit devices in `ip/`. The logic, the real-number model and the layout are not built yet, and `signoff/pending` lists them.

## Results

The specification's rows, as `signoff run` measures them. Every figure here comes from the schematic (no block is drawn yet). They come from the `signoff run` of `.ci/run` on a clean clone (run folders `build/signoff/alsspll/spec/BENCH/CORNER`).

| Row | Limit | typical | slow | fast | Source and run | State |
|---|---|---|---|---|---|---|
| band_low, GHz | at most 6.304 | 5.931 | 5.940 | 5.899 | schematic, `vco` bench | met |
| band_high, GHz | at least 6.496 | 6.902 | 7.015 | 6.764 | schematic, `vco` bench | met |
| band_overlap, % | at least 30 | 125.7 | 95.8 | 161.6 | schematic, `vco` bench | met |
| gate_pulse, % | at least 40 | 45.6 | 7.6 | 46.8 | schematic, `gate` bench | pending (slow) |
| power, mW | at most 36, typical | 18.5 | 15.0 | 21.5 | schematic, `loop` transistor run | met |
| lock_typical, cycles | 0 | 0 | | | schematic, `loop` transistor run | met |
| lock, cycles | 0 | 0 | 0 | 0 | schematic, `loop` transistor run | met |
| lock_correction | at least 1 | 1 | -1 | -1 | schematic, `loop` transistor run | pending (slow, fast) |
| settling, ps | at most 1 | 0.56 | 0.12 | 0.27 | schematic with behavioural oscillator and dividers, `loop` settling run | met |
| model_agreement, % | at most 20 | | | | needs the real-number model | pending |
| spur, dBc | at most -40 | | | | needs the spur bench and layout | pending |
| jitter, lock_time, loss_of_reference, phase_margin, bandwidth | | | | | need the model bench | pending |
| logic_bench, reset_test, setup_slack, hold_slack, routing | | | | | need the logic and its flow | pending |

The loop holds lock on transistors. In the ten-cycle transistor run at typical the tank counts exactly 320 cycles against the reference, `out` counts 320, and the charge on C1 moves the output toward the reference, which started 6.3 ps early. At slow the tank counts 320 while `out` never toggles, because the output gate fails there (`gate_pulse`). The correction reads -1 at slow and fast, for two reasons that lie in how the run is started. At slow the fit places the reference against the tank's zero crossing, while the pump's offset moves the loop's own lock point several picoseconds away, so the run started near that lock point and C1 moved only 0.1 mV. At fast C1 first rose 0.2 mV in four cycles, but the oscillator was still settling from start-up and ran up to 3.8 MHz faster than in the fit's window, so the tank ran ahead of the reference and C1 ended 0.47 mV lower (`doc/failures/vco-tail-bias-settling.md`). The settling run meets its row at every corner, but at typical the spread before the step is still 5.0 ps, because the step comes after a fixed 0.15 us rather than after the loop has settled.

The clean-clone CI run took 1,485 s on 8 cores and ended SIGNOFF OPEN, with 7 of the 21 specification items met and every other one in `signoff/pending`.

![Oscillator bands](doc/figures/tuning_curves.png)

![Lock transient](doc/figures/lock_transient.png)

Sign-off is done by the `signoff` command, which this project needs installed (it is on the machine and in CI, and the project never edits it). Only a run whose last line is SIGNOFF PASS is signed off. The project is at SIGNOFF OPEN: every row that is not met, and every part not yet built, stands in `signoff/pending` with its reason.

## Getting started

You need ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, `signoff`, and Python 3.11 with numpy, scipy, matplotlib and pytest (`.ci/run` installs the Python packages into `build/venv`). Two commands do everything on a new machine:

| Command | What it does |
|---|---|
| `make signoff` | runs `signoff run signoff/alsspll.toml`, every bench at every corner, about 25 minutes on 8 cores |
| `make test` | the measurement tests |

While designing, these run one thing at one corner outside sign-off:

| Command | What it does |
|---|---|
| `make bench BLOCK=sampler CORNER=slow_1p14V_125C` | one block bench from `benches/blocks/` |
| `make vco CORNER=...` | the oscillator bench |
| `make loop CORNER=...` | the loop bench |
| `make cpu-probe` | 20 ns of the whole transistor loop at typical, for its CPU time |
| `make crossings` | every block bench at the crossings of the specification's ranges |
| `signoff sim signoff/alsspll.toml gate --corner fast_1p26V_m40C` | one sign-off bench at one corner |

Corners are `typ_1p20V_27C` (tt), `slow_1p14V_125C` (ss, resistors, capacitors and bipolars wcs) and `fast_1p26V_m40C` (ff, bcs). The crossings are listed in `sim/corners.py`.

## Benches

| Bench | Kind | Prints |
|---|---|---|
| `vco` | command, `benches/vco.py` | `f_low_ghz`, `f_high_ghz` over all 16 bands at the ends of the 0.3 V to VDD - 0.3 V window, `overlap_pct` (least overlap of adjacent bands as a share of their step), `step_ps` (3.125 ps, 50 a cycle) |
| `gate` | deck, `benches/gate.sp` | `min_pulse_pct`, the shortest output pulse over `out_en` edges at 16 phases of the output |
| `loop` | command, `benches/loop.py` | the transistor run and the settling run below |

The loop bench first tunes the oscillator alone (all 16 bands at VDD/2, then the slope of the chosen band) and then fits the whole loop in open-loop runs: the control voltage for 6.4 GHz within 0.5 MHz, and the crystal delay that puts the sampling instant 5 ps ahead of the tank's stable zero crossing. Then two runs go side by side.

- The transistor run has every block as transistors, with the supply fed through 1 nH and 0.2 Ohm and the crystal through 50 Ohm. It starts in lock with the reference 5 ps early, closes the sub-sampling loop 2 ns before the first counted edge, and runs ten reference cycles. The fit and the counted cycles begin 16 ns into the run, after the oscillator's tail bias has settled from start-up (`doc/failures/vco-tail-bias-settling.md`). It prints `transistor_count_error` (tank cycles against 320), `transistor_correction` (+1 when the charge on C1 moves the output toward the reference), `transistor_power_mw` (supply power over the last five cycles), and its CPU time and time points.
- The settling run replaces the oscillator and dividers with a behavioural model (`benches/models/oscillator.spice`) fitted at the corner: f0 at the fitted control voltage, the measured Kvco, tank common mode and amplitude. The pfd, tune monitor, output gate and phase monitor, idle in lock, are left out; every other block is transistors. It settles for 0.15 us, advances the reference by 10 ps, runs 0.3 us more, and prints `settling_error_ps`, the spread over the last 16 reference cycles of the time from each reference edge to the output edge 32 edges after the previous one's. `settling_before_step_ps` is the same spread before the step.

The measurements (`sim/measure.py`) are product code with their own tests in `tests/`.

## Blocks

Figures from each block's own bench in `benches/blocks/`, schematic, at typical unless stated.

| Block | Design | Figures (bench `benches/blocks/BLOCK.sp`, schematic) |
|---|---|---|
| ref_buffer | modified inverter: crystal-driven N1, P1 pulsed by a timing circuit of Inv1, two kit delay cells and a nand2b, then a driver | `ref` high 3.55 ns (3.21 at fast, 4.15 at slow), rise 20 ps, 0.13 mW |
| sampler | PMOS track-and-holds onto 5 fF MIM, clocked through a transmission gate; dummies with 5.2 fF pump-input copies, clocked through an inverter | 13.7 mV/ps at the lock point, tank load 11.4 fF a side, sampler and dummy loads equal within 0.14 fF at every corner |
| pulser | kit flip-flops pick the next full high phase of `div800`; both pulse edges come from `div800` | width 0.620 ns against 0.625 at every corner and crossing, one pulse a cycle, 0.1 mW |
| ss_pump | NMOS pair degenerated by `rppd`, tails always on, folded into PMOS cascodes over cascoded sinks with wide-swing references; one output steered into `vctrl` for the pulse, the other on a dump node that a follower holds at `vctrl`; no trim | gm 21.2 uA/V (17.5 slow, 24.8 fast), -64 nA at zero input with `vctrl` at 0.6 V (0.38 uA at 0.3 V, -1.05 uA at 0.9 V), 5.4 fF input, 0.1 mW |
| loop_filter | 10 kOhm `rppd` with 25 pF and 1.7 pF MIM, NMOS presets on both nodes | preset from 0.1 V to within 10 mV of `vmid` in 27 ns (42 slow, 17 fast) through 50 Ohm |
| vco | complementary cross-coupled pair, 3 mA tail, three varactor sections biased at VDD, 0.87 VDD and 0.58 VDD, 4-bit MIM bank of 27 fF a side a step | 5.94 to 6.91 GHz, Kvco 262 MHz/V at band 7, amplitude 0.54 V, 3.6 mW (bench `benches/vco.py`) |
| coil | 1 nH with 4.02 Ohm in series (Q 10 at 6.4 GHz), 25 fF to substrate at each end | |
| bias | constant-gm reference with start-up, four 20 uA outputs, `vmid` from a switched strong divider during presets, `vb_xo` | 19.6 uA (22.8 slow, 18.7 fast, 13.2 to 30.9 over the crossings), 0.16 mW |
| output_buffer | three CML stages with `rppd` loads, AC-coupled, into a split-level driver with keepers | full swing into 71 fF at 6.4 and 6.9 GHz with 0.3 and 0.5 V tanks, duty 51%, 11 mW at typical |
| clock_gate | two TSPC synchroniser flops with keepers, enable half latch, clocked NAND, three driver stages into 100 fF | shortest pulse 45.6% of a period at typical, 46.8% at fast, 7.6% at slow (bench `benches/gate.sp`) |
| tspc_stage | nine-transistor TSPC divide-by-two with a width scale | divides 0.7 to 8 GHz at typical and fast; 6.9 GHz but not 8 GHz at slow |
| pfd | two kit flip-flops, and2 and three inverters in the reset | reset pulse 497 ps (709 slow, 356 fast), linear to 5 ps, no dead zone |
| helper_pump | cascoded 200 uA mirrors steered into `vctrl` or a followed dump node | up and down matched within 4.1% over the window, 1.2 nA leakage when off at 125 C |
| tune_monitor | window comparators at VDD/4 and 3 VDD/4 from a switched `rhigh` divider, comparator against `vmid` with hysteresis | thresholds within 17 mV, 26 uA on |
| phase_monitor | kit cells: divide-by-8, `div400` counter cleared by `ref`, three-sample lock window from matched delay lines | window -1.09/+0.98 ns, `ref_missing` 3.9 reference cycles after the last edge |

## Repository

| Path | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block; `alsspll.spice` (top level) and `divider.spice` are parents, included by the decks |
| `benches/` | sign-off benches, block benches in `benches/blocks/`, the behavioural oscillator of the settling run |
| `sim/` | corner headers for design runs, the ngspice runner, the measurements |
| `signoff/` | the configuration, the locked limits (a copy, never edited) and `pending` |
| `doc/` | the design review table, design failures with cause and fix, plots and their generator |
| `tests/` | measurement tests and their cases |

The plots in `doc/figures/` are made by `doc/plots.py` from the run folders named in each plot.

## Design notes

The whole transistor loop has about 1,300 PSP devices, 27 kit flip-flops among them. A 20 ns run of all of it at typical (`make cpu-probe`, deck `cpu_probe` in run folder `runs/loop/typ_1p20V_27C`) took 327 s of analysis for 6,435 time points, 51 ms a point, on a machine shared with three other loop runs. The ten-cycle transistor run at typical took 867 s for 22,761 points in the CI run above. A 1 us settling run on all transistors would take about five hours a corner at that rate, which is why the loop bench uses the two runs above.

The output gate has a `reset` input (active high, asynchronous), driven from the top-level port `gate_reset`, so that a stored 1 can't open it while the oscillation grows after `en` rises. The logic must drop `out_en` at least 1 ns before it asserts `gate_reset` or lets `en` fall.

The lock window of the phase monitor is about 1 ns each side of the reference edge (-1.09/+0.98 ns at typical), because after hand-over the loop holds the tank edge and `fb` drifts with the divider delay over temperature.

The plan budgeted 5 mW for the output buffer. At the slow corner the kit's devices need three CML stages and a large driver to give full swing at 6.9 GHz, and the buffer now takes about 11 mW at typical. The total stays well inside 36 mW.
