# alsspll

alsspll is a 6.4 GHz sub-sampling PLL on IHP SG13G2 that clocks a high-speed data converter. It multiplies a 200 MHz sine crystal reference by 32 at 1.2 V plus or minus 5%, from -40 to 125 C. A PMOS track-and-hold samples the LC tank directly at the rising reference edge, with no buffer and no divider in the locked loop, so detector and pump noise are not multiplied by N squared. Dummy samplers clocked by the inverted reference keep the tank load constant. A divider, PFD and pump form a frequency-locked helper that pulls the oscillator into range and is then switched off.

The rows below hold under these conditions of use. The reference is a 200 MHz sine of 0.6 to 1.2 V peak to peak from a 50 Ohm source into the `xo` pad, AC-coupled on chip through 1 pF into the reference buffer, whose input is biased at `vb_xo`. The supply reaches the chip through at most 1 nH and 0.2 Ohm, with the 100 pF of on-chip decoupling, and `out` drives 100 fF. With a 0.5 Ohm lead, a close of the output gate at the fast corner can end in a short pulse on `out`, which fails the gate row.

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

Every analog block is a hand-written SPICE subcircuit of kit devices in `ip/`. The logic that sequences start-up, watches the reference and holds the registers is synthesisable SystemVerilog in `rtl/`, and a real-number model of every block in `model/` closes its loops. The sampler and the reference buffer, whose capacitance sets the reference spur, are drawn from kit PCells by `layout/draw.py` and extracted, and every loop bench simulates their extracted netlists. The logic's flow is not built yet, and `signoff/pending` lists it.

## Results

The specification's rows and the project's own, from the `signoff run` in the `.ci/run` of commit 148ab69 on a clean clone with an empty HOME (run folders `build/signoff/alsspll/spec/BENCH/CORNER`). The sampler and the reference buffer are simulated from their extracted layouts (capacitance only) in every bench; every other block is a schematic with estimated wire loads, so 'schematic' in the source column means the other blocks' schematics with those two cells extracted. The other sources are the loop bench's settling run (transistors with a behavioural oscillator and dividers) and the real-number model and loop equations fitted at the corner. The pm_temperature and bw_temperature cells give the worst and the range over both temperature ends and both ends of the lock range.

| Row | Limit | typical | slow | fast | Source, bench | State |
|---|---|---|---|---|---|---|
| band_low, GHz | at most 6.304 | 5.978 | 5.947 | 5.971 | schematic, `vco` | met |
| band_high, GHz | at least 6.496 | 6.956 | 7.013 | 6.861 | schematic, `vco` | met |
| band_overlap, % | at least 30 | 114.2 | 90.0 | 142.6 | schematic, `vco` | met |
| gate_pulse, % | at least 40 | 43.1 | 3.5 | 48.6 | schematic, `gate` | pending at slow |
| lock_typical, lock, output cycles against 320 | 0 | 0 | 34 | 0 | schematic, `loop` transistor run | pending at slow |
| divider_count, `fb` edges against 10 | 0 | 0 | 4 | 0 | schematic, `loop` transistor run | pending at slow |
| lock_correction | at least 1 | 1 | 1 | 1 | schematic, `loop` transistor run | met |
| power, mW | at most 36, typical | 21.4 | 17.5 | 24.8 | schematic, `loop` transistor run | met |
| settling, ps | at most 1 | 0.200 | 0.406 | 0.169 | settling run, `loop` | met |
| model_agreement, % | at most 20 | 6.69 | 37.76 | 9.51 | loop equations against the settling run, `loop` | pending at slow |
| phase_margin, deg | at least 50 | 59.3, 59.5 | 58.9, 57.9 | 59.2, 59.3 | loop equations, both ends of the lock range, `model` | met |
| bandwidth, MHz | 2 to 6 | 4.40, 3.86 | 2.30, 2.02 | 5.00, 4.85 | loop equations, both ends of the lock range, `model` | met |
| lock_time, us | at most 10 | 6.94 | 30.00 | 7.07 | model, `model` | pending at slow |
| loss_of_reference, cycles | at most 16 | 6453.7 | 6509.6 | 10.5 | model, `model` | pending at typical and slow |
| jitter, ps | at most 1.5, typical | 0.86 | | | estimate from `.noise` and the impulse sensitivity, crystal at 0.8 V pp, `model` | met |
| pm_temperature, deg, at -40 C / 125 C | at least 50 | 58.7 worst of 4 | 58.9 worst of 4 | 57.2 worst of 4 | loop equations with the gain factors fitted at the temperature, worst end, `loop_gain` | met |
| bw_temperature, MHz, at -40 C / 125 C | 2 to 6 | 3.20 to 5.04 | 2.30 to 3.96 | 3.01 to 5.09 | the same, both ends, `loop_gain` | met |
| pump_tracking_charge, fC | at most 0.5 | 0.032 | 0.002 | 0.007 | schematic, `pump_tracking` | met |
| pump_tracking_gm | 0.9 to 1.1 | 1.014 | 0.914 | 0.943 | schematic, `pump_tracking` | met |
| divider_margin, % | at least 10 | -1.25 | -25.00 | 23.75 | schematic, `divider_margin` | pending at typical and slow |
| logic_bench, failures | 0 | 0 | | | model with the fitted typical parameters, `logic`, three listed misses apart | met |
| reset_test, unknown outputs | 0 | 0 | | | Icarus, `logic` | met |
| spur, dBc | at most -40 | -64.64 | -71.34 | -59.51 | extracted sampler and reference buffer, schematic elsewhere, `spur`, worst of 3 mismatch samples | met |
| spur_held_spread, mV | at most 20 | 77.30 | 33.28 | 128.92 | the same | pending |
| spur_fit, MHz | at most 0.1 | 0.091 | 0.019 | 0.065 | the same | stretch, printed |
| ref_low_phase, ns | at least 0.9 | 1.59 | 1.25 | 1.85 | extracted reference buffer and sampler, schematic elsewhere, crystal at 0.6 V pp, `ref_phase` | met |
| ref_pulses, cycles of 8 without one pump pulse | 0 | 0 | 0 | 0 | the same | met |
| setup_slack, hold_slack, routing | | | | | need the OpenROAD flow of the logic | pending |

The rows now read what the chip does at slow. The lock rows count `out` as well as the tank, and at slow the transistor run counts 320 tank cycles, 286 of `out` and 6 `fb` edges in ten reference cycles: the first TSPC stage skips cycles on the output buffer's rounded clock and the gate drops pulses. The `divider_margin` bench and the model fit now carry the real open clock gate on `clk_cmos`, whose clocked NAND pulls the clock's levels about 30 mV toward mid-supply, so the chain divides to 6.91 GHz at typical and 5.12 GHz at slow against 7.00 and 7.06 GHz at band 0 with `vctrl` at VDD. The model fit reads the chain's top as 6.76 GHz at typical and 5.01 GHz at slow, and above it the model's divider skips the share of cycles that the chain skips. At slow no cold start locks, and the model bench stops at its 30 us limit. At typical the 16 cases of the loss-of-reference bench that must first lock on band 0 never do, because the helper loop pulls the oscillator above the divider's top, `fb` runs slow and `vctrl` is held at the top rail until the sequencer fails. At slow none of its 32 LOCKED and HELPER cases locks. `lor_cycles` then reads the bench's never-flagged figure. The reference stopped in SEARCH is flagged within 7.8 to 10.5 reference cycles at typical, 11.8 to 15.7 at slow and 8.4 to 10.4 at fast, and every case at fast within 10.4 (model, CI run of f6406df). These rows stand in `signoff/pending` with the clock path, which is redesigned once the specification is built.

The model's lock time is the worst of cold starts at 8 reference phases and relocks after a dropout in LOCKED with the reference returning at 8 phases. It includes the oscillator's start after the bias turns on (`vco_start_s`, 0.54 us at typical, 0.71 at slow and 0.41 at fast, fitted from the bias enable) and the 1.92 us of BIAS that follow it on `clk100`. The pump is fitted at the held common mode that the detector runs find, 1.18 V at typical and 1.12 V at slow, rather than at 0.65 V, and its gm falls by 7 to 11 %. That takes the bandwidth at slow and 125 C to 2.02 MHz at the top of the lock range, 1 % above the row's limit, and the loop equations' answer to a reference step at slow to 37.76 % from the settling run's in the CI run of 148ab69, against 20 (`doc/failures/model-agreement-at-slow-pump-common-mode.md`). The jitter is an estimate from simulated sensitivities and device noise, not from a noisy transient, and assumes the crystal's phase noise. It and the loop figures (the `loop`, `model`, `loop_gain`, `pump_tracking` and `spur` benches) are taken with the crystal at 0.8 V peak to peak through 50 Ohm. The reference path's share of the jitter grows as the inverse of the crystal's amplitude.

At slow the model's lock range runs from 0.344 to 0.561 V, against 0.318 to 0.830 V in the `loop_gain` bench at the same corner and 125 C, and so its bandwidth at the top of the range reads 2.40 MHz against 2.03. The model's table comes from the band decks, where band 9 reads 6.3962 GHz at 0.84 V, 3.8 MHz short of 6.4 GHz, so it adds no lock point inside the window. The loop-gain bench's lock table is made of single-band decks, which read a few MHz higher at slow, and there band 9 reaches 6.4 GHz at 0.830 V, where the varactor's gain has fallen to 206 MHz/V (CI run of 885a05d, schematic). The `bw_temperature` row keeps that end, 2.03 MHz at slow and 125 C.

In the CI run of 148ab69 the settling run stepped the reference after 531 ns at typical, 276 ns at slow and 461 ns at fast, with 0.35, 0.22 and 0.28 ps of spread over the 16 cycles before the step. The slow tail of the loop (the time constant of the filter zero, about 190 ns) sets the wait from where the open-loop fit starts the run. Part of that wait comes from the sampler's hold capacitors, which the run's operating point leaves at about 0.46 V against 1.13 V in lock, so the sampler's bias node is pulled down 25 mV at the first track and recovers over about 0.1 us. A warm start from short runs stepped at the first check at every corner but raised the settling error to 0.144, 0.250 and 0.131 ps, so it was not taken (`doc/failures/loop-settling-cold-sampler-holds.md`).

Each bench runs its own decks in its own run folder, and no bench reads a file that another wrote. The oscillator bench and the model fit step the 16 bands through one transient at each control voltage, the pump tracking bench runs its tank decks at T_TANK/25 and ends each run after its last counted edge, the divider bench and the fit's chain search end a round at its first failure and each run once every edge that the count judges is in, and the loop-gain and loop benches fit the detector without the two runs at the held peaks, which only the model's limit needs. In the fit, the detector's lead runs load the state that its first run saves 0.5 ns before their reference edge and resume from it. ngspice marks `snsave` and `snload` as experimental, so a lead run fails the fit when its hold capacitor reads differently from the first run's. The pulser run takes the three `div800` phases and the one reference cycle where the worst width and the latest start came at every corner and at both temperature ends, and the lock table's band search starts at band 8 and steps by the 60 MHz a band that the table predicts. The helper pump's currents come from an operating point, and the runs of the divider, reference buffer, pfd and tune monitor end after the figures that the fit reads. Each bench process runs at most two ngspice decks at once, and the `model` bench four.

The `.ci/run` of commit 35f4870 on a clean clone with an empty HOME took 4259 s (71 minutes), with 31173 s (520 minutes) of user CPU and 87 s of system CPU, on this machine's 8 cores, against 45 minutes and 5 hours (`ci_time` in `signoff/pending`). It ended SIGNOFF OPEN for `signoff/alsspll.toml` and SIGNOFF PASS for `signoff/sampler.toml` and `signoff/ref_buffer.toml`, which ran beside it, and `.ci/run` exited with 0. Nothing else ran on the machine. The load average, read every 30 s, had a median of 13.2 and a peak of 21.4. The alsspll benches took 3769 s and its three faults 440 s after them; the sampler's configuration took 1195 s for its balance bench and 1376 s for its layout fault, and the reference buffer's 376 s for its edge bench. Every row read the same figures as in the run of 6ee6d46 (5291 s on this machine), which on another machine ended SIGNOFF FAIL for the sampler: its faulted balance deck passed the bench's 30-minute time-out, now 60 minutes (`doc/failures/sampler-balance-time-out.md`).

CPU minutes of each bench run of the alsspll configuration in that `.ci/run`, read from the `bench_cpu_s` that each command bench prints (for the `gate` and `ref_phase` decks, the sum of ngspice's analysis times), by `doc/cpu_table.py`; the sampler's and reference buffer's configurations are not in it.

| Runs | Bench | typical | slow | fast | Total | CPU of |
|---|---|---|---|---|---|---|
| benches | divider_margin | 10.8 | 6.9 | 10.6 | 28.3 | process |
| benches | gate | 4.1 | 4.3 | 5.7 | 14.2 | analysis |
| benches | logic | 2.5 |  |  | 2.5 | process |
| benches | loop | 43.2 | 38.1 | 42.8 | 124.1 | process |
| benches | loop_gain | 2.5 / 2.4 | 2.5 / 2.5 | 2.9 / 2.5 | 15.3 | process |
| benches | model | 27.9 | 21.6 | 23.2 | 72.7 | process |
| benches | pump_tracking | 5.2 | 5.3 | 4.7 | 15.2 | process |
| benches | ref_phase | 4.0 | 4.5 | 4.5 | 13.1 | analysis |
| benches | spur | 11.5 / 12.6 / 12.8 | 11.1 / 10.0 / 11.0 | 12.0 / 11.5 / 12.5 | 104.8 | process |
| benches | vco | 5.1 | 5.0 | 5.2 | 15.4 | process |
| fault filter_resistor_short | loop_gain | 2.8 / 2.7 | 3.1 / 3.1 | 3.3 / 2.8 | 17.8 | process |
| fault logic_gate_reset_early | logic | 2.7 |  |  | 2.7 | process |
| fault pump_steering_swapped | pump_tracking | 5.2 | 6.0 | 5.5 | 16.6 | process |
| all | | | | | 442.8 | |

The table adds up to 443 minutes of the run's 521 minutes of user and system CPU; the rest, not broken down here, holds the sampler's and reference buffer's configurations, which ran beside it. The spur bench's nine samples took 48 runs of the deck, closing runs counted, as in the CI run of 6ee6d46, and read the same figures; yet the bench took 105 CPU minutes against 152 there, and the `vco` bench 15.4 against 21.1: the same work read fewer CPU seconds in this run. The cause was not examined.

![Oscillator bands](doc/figures/tuning_curves.png)

![Lock transient](doc/figures/lock_transient.png)

![Phase noise by source](doc/figures/phase_noise.png)

Sign-off is done by the `signoff` command, which this project needs installed (it is on the machine and in CI, and the project never edits it). Only a run whose last line is SIGNOFF PASS is signed off. The project is at SIGNOFF OPEN: every row that is not met, and every part not yet built, stands in `signoff/pending` with its reason.

## The loop

The sampler's PMOS switches take the tank through 150 fF couplings and sit at 0.78 VDD, set inside the cell, so their gate drive no longer follows the tank's common mode. The held differential drives a degenerated NMOS pair (55 kOhm of `rppd`) whose tails are cascoded and always on, folded into PMOS cascodes. One output is steered into `vctrl` for one high phase of `div800` (0.625 ns) and the other into a dump node that a follower holds at `vctrl`. The filter is 10 kOhm of `rppd` with 25 pF and 1.7 pF of MIM. The loop is centred on the factors that the model fit measures on the real blocks: the detector's slope at its held zero, 29.9 mV/ps at typical (18.8 at slow, 36.4 at fast) in the model bench of the CI run above, the pump's 12.5 uA/V (12.37 in the fit at the held common mode) and the oscillator's 210 to 270 MHz/V.

## Layout

`layout/draw.py` draws the two blocks whose capacitance sets the reference spur, `sampler` and `ref_buffer`, from the kit's PCells, its standard cells and plain shapes, one GDS each in `build/gds/` (`make layout`; GDS and extraction output are never committed). Each has a configuration of kind analog that includes its locked row, `signoff/sampler.toml` and `signoff/ref_buffer.toml`, where `signoff` checks DRC with the kit's KLayout deck, LVS and a capacitance extraction, and runs the row's bench on the extracted netlist. The models configuration `signoff/alsspll.toml` gives both cells their `layout` with `parasitics = "c"`, so every bench of the loop simulates them extracted, and their schematics in `ip/` carry no estimated wire loads. All other blocks are still schematics with estimated wire loads.

The sampler and its dummy are drawn as mirror images about the tank couplings: one quarter (track switch, hold capacitor, hold wire on TopMetal1 and gate wire) is drawn four times through mirrors, and the dummy's hold node carries a MIM copy of the pump's input where the sampler's goes to the pump. The bias wire `vb` runs down both sides clear of the couplings (`doc/failures/sampler-vb-under-tank-coupling.md`), and the sampler's hold strip runs as far as the dummy's (`doc/failures/sampler-hold-wire-extraction.md`). The reference buffer is its schematic in kit devices and standard cells, beside the 1 pF MIM that couples the crystal to its input, with the reset's lag MIM laid over its resistor beside the timing cells.

| Cell | Area | Extracted wiring | DRC, LVS |
|---|---|---|---|
| sampler | 1778.8 um2 (24.4 x 72.9 um) | 73.4 fF | clean, match |
| ref_buffer | 1584.5 um2 (38.4 x 41.2 um) | 87.4 fF | clean, match |

Tank load over a reference cycle with the sampler tracking and with the dummy tracking, the balance bench on the extracted sampler with its pump as the load (`benches/blocks/sampler_balance.sp`, CI run of 148ab69, which read the same as that of 8eded84):

| Corner | sampler tracking, fF | dummy tracking, fF | difference at that phase, fF | load_difference_ff, worst of four falling-edge phases (at most 0.25) |
|---|---|---|---|---|
| typical | 19.489 | 19.657 | +0.168 | 0.168 |
| slow | 18.572 | 18.645 | +0.072 | 0.130 |
| fast | 20.370 | 20.227 | -0.143 | 0.164 |

The two loads are those of the first copy, whose falling reference edge comes where the reference buffer puts it; the other three copies move that edge by an eighth of a tank period each.

The reference edge at the sampler's gates, 10 to 90%, with the sampler, pulser, pfd and phase monitor as its load and `vb_xo` from the bias block (`benches/edge.sp`, extracted, one bias block for each buffer, `signoff sim signoff/ref_buffer.toml edge` at each corner): 22.56 ps at typical, 28.34 at slow and 18.92 at fast against 30.

The spur bench closes the sub-sampling loop with the extracted sampler and reference buffer, the pulser, pump, filter, oscillator, coil, bias, output buffer and divider as transistors, the supply through the package and the crystal through 50 Ohm. It tunes the oscillator on the oscillator bench's deck and fits the open loop in runs of 15 to 18 ns on the same deck and step until the frequency is within 0.1 MHz and the held differential within 10 mV of zero. A run steps the control level by the frequency error over the secant of the latest two runs on its band whose frequencies lie at least 1 MHz apart, the first run left out, or else over the tuning's gain, because near the lock point the runs' frequency moves at 0.5 to 0.65 of that gain (`doc/failures/spur-fit-slow-steps-and-time-out.md`). The eighth run closes whatever its check reads, and the stretch row `spur_fit` prints the fit's error. The loop then closes 2 ns before a reference edge, and after four reference cycles the bench takes the tank's zero crossings over eight more, fits a straight line and the phase at each of the 64 crossings of a reference cycle together, and prints `spur_dbc`, the larger first sideband of that reference-rate phase, and `held_spread_mv`, the peak-to-peak held differential read 1 ns after each reference edge. It leaves out the blocks that are off in lock (helper pump, tune monitor), the phase monitor and pfd, which only drive the logic and more than doubled a run's time, and the output gate, whose MIM of measured input stays on `clk_cmos` (`doc/failures/spur-closed-run-time.md`).

| Corner | spur_dbc of samples 1, 2, 3 | held_spread_mv | fit error, MHz | fit runs | bench CPU, s |
|---|---|---|---|---|---|
| typical | -69.18, -67.21, -64.64 | 6.53, 30.74, 77.30 | +0.078, -0.045, +0.091 | 5, 6, 6 | 688, 753, 766 |
| slow | -72.72, -78.75, -71.29 | 24.50, 9.19, 33.72 | -0.010, -0.020, -0.009 | 5, 5, 5 | 664, 597, 660 |
| fast | -59.54, -70.64, -64.58 | 28.16, 26.32, 123.12 | -0.036, +0.064, -0.022 | 5, 5, 6 | 719, 692, 751 |

Extracted sampler and reference buffer, schematics elsewhere, CI run of 35f4870, which read the same figures and fit runs as that of 6ee6d46; the fit runs count the closing run. In the CI run, on a loaded machine, a sample took 597 to 766 s of CPU (884 to 1111 s in the run of 6ee6d46) and 16 to 22 minutes of wall time, against the 10 minutes of CPU that review L11 asks (`spur_cpu` in `signoff/pending`). Run alone three at a time at fast (`signoff sim`, the same netlists and seeds), the samples took 907 to 983 s.

The held differential does not hold still in the closed run: the loop's lock point lies where the pump's charge a cycle is nil, 130 to 380 mV of held from the held zero where the fit starts it, and the loop walks there at its 4 MHz bandwidth over the twelve cycles (`doc/failures/spur-held-drift-after-close.md`, `spur_held_spread` in `signoff/pending`).

![Layout](doc/figures/layout.png)

## Start-up and logic

The logic in `rtl/` runs on `clk100`, which the divider makes from the oscillator. Its asynchronous reset is `rst_n` alone, and it leaves reset two `clk100` cycles after `rst_n` rises. `en` and every status input from the analog blocks pass two-flop synchronisers. The analog blocks are powered while `en`, the logic's `keep_on` or the output gate's open latch is high (a kit OR gate in the top level), so the gate can close before power goes.

| State | Action | Leaves |
|---|---|---|
| BIAS | both filter nodes preset to `vmid`, band 8, while the oscillator's tail bias settles | after 192 cycles |
| REFERENCE | waits for 8 `ref_slow` edges 2 plus or minus 1 cycles apart with `ref_missing` low, `lor` set | when the reference is valid; no timeout |
| SEARCH | successive approximation from the MSB: each trial presets for 5 cycles, closes the helper loop for 50, then `above_mid` sets the bit | after 4 trials; a trial whose `out_of_window` holds for 20 cycles ends early |
| CHECK | helper loop on the chosen band for 25 cycles; if `vctrl` is out of the window, one trial on the neighbour band | window clear: HELPER; else FAIL |
| HELPER | helper loop closed | after 50 cycles, or 150 after HOLD or a lost lock |
| HANDOVER | helper pump off, `ss_en` on | after 150 cycles |
| LOCKED | `locked` and `out_en` after LOCK_COUNT samples in window | 4 samples out of window: HELPER; two failed relocks: SEARCH |
| HOLD | on a missing reference, both pumps off, band and `vctrl` kept, output left as it was | reference valid again: HELPER if lock had been reached, else SEARCH; no timeout |
| OFF | after `en` falls: `out_en` low, `gate_reset` 2 cycles later, `keep_on` low 2 cycles after that | `en` high: BIAS |
| FAIL | `cal_fail`, helper off, band kept | the restart bit |

The band is searched once, at start-up, and then held, and a held band covers only part of the temperature and supply range. A band found at one end of the temperature range does not reach 6.4 GHz at the other end within its control window: at the fast corner the bands that hold 6.4 GHz inside the window are 6 to 8 at -40 C and 2 to 3 at 125 C (lock table of the `loop_gain` bench, `signoff sim` at fast). A step of the supply from 1.14 to 1.26 V can also move 6.4 GHz out of the held band's window. After a large change of temperature or supply, restart the search with CONTROL bit 0. Otherwise the loop loses lock, the sequencer tries two relocks on the held band with `out` still running, and then searches again with `out_en` low, so `out` stops until lock returns.

The registers sit behind a mode-0 SPI slave (`sclk` up to 25 MHz). A frame is 16 bits, MSB first: a read bit, a 7-bit address and a data byte. `miso` carries the data byte of a read and is low otherwise.

| Address | Register | Bits |
|---|---|---|
| 0x00 | CONTROL | 0 restart (clears itself), 1 manual_band, 2 helper_only, 3 output_force |
| 0x01 | BAND_SET | band for manual mode (default 8) |
| 0x02 | STATUS | 7 locked, 6 lor, 5 cal_fail, 3:0 state |
| 0x03 | BAND | band in use |
| 0x04 | LOCK_COUNT | samples in window before `locked` (default 64) |
| 0x05 | ID | 0x5a |

## The model

`model/` holds one SystemVerilog module a block with real-valued ports, around the real RTL, with assertions (the two pumps never on together, `vctrl` inside the rails, the band changing only in SEARCH and CHECK or on a manual write, `out_en` only after `locked` unless forced). The oscillator's phase advances analytically between events, and the filter is advanced exactly for the pumps' piecewise-constant currents. Icarus Verilog 13 runs it; a 10 us cold start takes about 2.5 s of CPU. Its parameters come from `model/fit.py`, which measures the blocks at the corner in short runs: the band table at the ends and middle of the control window, the detector's slope on the real oscillator and the held common mode at its zero, the pump's gm at that common mode, the oscillator's start after the bias enable, the pulse, the filter, the helper current, the monitors' thresholds and delays, and the divider's delay. The divider's top frequency is found on the chain the chip has, in the divider bench's deck: tank-like sines through the output buffer, with the open clock gate and the divider on `clk_cmos`, three rounds of two probes from 4 to 11 GHz, spaced evenly in log frequency and 3.8% apart at the end, at the divider bench's 50 steps a cycle. A round's second probe runs only when its first divides, or when it lies nearer 6.4 GHz than every failing probe so far. The same runs give the share of input cycles that reach `div400` at the failing probe nearest 6.4 GHz, where the loop runs. Above its top the model's divider passes that share of the oscillator's edges, by a deterministic credit, so `div800`, `div400`, `fb` and `clk100` run slow and irregular, as they do when the first TSPC stage skips cycles. `model/loop.py` holds the phase-domain equations (margin, bandwidth, the noise transfer of each source and the sampled step response), and `model/noise_budget.py` builds the jitter estimate from `.noise` of each block and the oscillator's impulse sensitivity, found by 32 charge kicks in one transient. The crystal is assumed at -145 dBc/Hz at 10 kHz with a -160 dBc/Hz floor.

## Getting started

You need ngspice 45, Icarus Verilog 13, the IHP SG13G2 kit under `$PDK_ROOT`, `signoff`, and Python 3.11 with numpy, scipy, matplotlib, pytest and the `klayout` module (`.ci/run` installs the Python packages into `build/venv`, and Icarus with apt where it is missing). `make layout` runs the layout script with `$PYTHON_EXE` where it is set, else with the Python that runs the benches. Two commands do everything on a new machine:

| Command | What it does |
|---|---|
| `make signoff` | draws the layout, then runs `signoff run` on `signoff/alsspll.toml` (every bench at every corner and the planted faults) with `signoff/sampler.toml` and `signoff/ref_buffer.toml` beside it, and prints their logs after it |
| `make test` | the measurement tests |

While designing, these run one thing at one corner outside sign-off:

| Command | What it does |
|---|---|
| `make bench BLOCK=sampler CORNER=slow_1p14V_125C` | one block bench from `benches/blocks/` |
| `make vco CORNER=...` | the oscillator bench |
| `make loop CORNER=...` | the loop bench |
| `make model CORNER=...` | the model bench: fit, margin, bandwidth, lock time, loss of reference, jitter |
| `python3 benches/loop.py --gain --corner ... --temp -40` | the loop-gain bench at one corner and temperature |
| `make pump-tracking CORNER=...` | the pump on a tracking sampler |
| `make divider-margin CORNER=...` | the divider's top frequency against the oscillator's |
| `make kpd CORNER=... TEMP=-40` | the detector gain on the real oscillator |
| `make logic` | the logic bench and the reset test under Icarus |
| `make synth` | Yosys synthesis of the logic, which must infer no latch |
| `make cpu-probe` | 20 ns of the whole transistor loop at typical, for its CPU time |
| `make crossings` | every block bench at the crossings of the specification's ranges |
| `make vco-settled CORNER=...`, `make pump-tracking-fine CORNER=...` | the longer decks that the sign-off decks were set against, with their results in `doc/sweeps.rst` |
| `make layout`, `make layout-plot` | the GDS of the sampler and reference buffer into `build/gds/`, and `doc/figures/layout.png` from them |
| `make spur CORNER=...` | the spur bench at one corner outside sign-off, on the schematics (`--seed N` for a mismatch sample) |
| `make spur-offset` | the spur bench at typical, then the same deck closed from the fitted start moved 1 MHz off; its record is in `doc/sweeps.rst`: 5.03 dB above the fitted start at typical, against 2 (`spur_offset` in `signoff/pending`) |
| `make cpu-table` | the CPU minutes of each bench run of the last sign-off run, from `doc/cpu_table.py` |

Corners are `typ_1p20V_27C` (tt), `slow_1p14V_125C` (ss, resistors, capacitors and bipolars wcs) and `fast_1p26V_m40C` (ff, bcs). The crossings are listed in `sim/corners.py`, and their results are in `doc/crossings.rst`.

## Benches

| Bench | Kind | Prints |
|---|---|---|
| `vco` | command, `benches/vco.py` | `f_low_ghz`, `f_high_ghz` over all 16 bands at the ends of the 0.3 V to VDD - 0.3 V window, and `overlap_pct`, from one transient at each end that steps the band bits upward through kit buffers and reads each band over one reference cycle 5 ns after its step, the first from 32 ns, with the tank started at the common mode that a 4 ns run finds; each tank carries the real sampler with its dummies and reference, the output buffer's input and the wire loads, with its bias from the bias block; the buffer drives a MIM of the open clock gate's input, measured at the corner in a short run of its own (`gate_cin_ff`) |
| `gate` | deck, `benches/gate.sp` | `min_pulse_pct` over `out_en` edges at 16 output phases, `gate_reset` with and without `en` at 16 phases, and both `en` edges, with `clk_cmos` from the real output buffer on a tank-like source |
| `model` | command, `benches/loop.py --model` | the fitted parameters, then `pm_deg` and `bw_mhz` at both ends of the lock range, `lock_time_us`, `lor_cycles`, and `jitter_ps` at typical, where its row is given |
| `loop_gain` | command, `benches/loop.py --gain`, at -40 C and 125 C at every corner | `pm_deg` and `bw_mhz` at both ends of the lock range, from the loop's gain factors and the table of the bands that reach 6.4 GHz, fitted at that temperature; its detector fit leaves out the two runs at the held peaks, whose limit only the model reads |
| `loop` | command, `benches/loop.py` | the transistor run and the settling run below, and `step_error_pct` |
| `pump_tracking` | command, `benches/pump_tracking.py` | `tracking_charge_fc` with the pulses off and `gm_ratio` with the tank 5 ps either side, on the real sampler, reference buffer, pulser and filter; the tank decks run at T_TANK/25 and the held decks at T_TANK/50, against T_TANK/100 in `make pump-tracking-fine` (`doc/sweeps.rst`) |
| `divider_margin` | command, `benches/divider_margin.py` | `divider_margin_pct`, the divider's highest working input through the real output buffer, with the open clock gate on `clk_cmos`, over the oscillator's band 0 at `vctrl` = VDD |
| `spur` | command, `benches/spur.py`, 3 mismatch samples a corner | `spur_dbc`, `held_spread_mv`, `fit_error_mhz` and `fit_error_abs_mhz`, `closed_cpu_s`, from the closed loop described under Layout |
| `balance` (`signoff/sampler.toml`) | deck, `benches/blocks/sampler_balance.sp` | `load_difference_ff`, the largest over four falling-edge phases of the difference between the tank load with the sampler tracking and with the dummy tracking, with a known 5 fF and 1 fF load on a fifth copy read within 10% |
| `edge` (`signoff/ref_buffer.toml`) | deck, `benches/edge.sp` | `rise_ps`, 10 to 90% of `ref` at the sampler's gates, loaded by the sampler, pulser, pfd and phase monitor |
| `ref_phase` | deck, `benches/ref_phase.sp` | `ref_low_ns`, the shortest low phase of `ref` over eight reference cycles that reaches 10% of the supply, and `pulse_errors`, the cycles without exactly one pump pulse, with the crystal at 0.6 V pp through 50 Ohm and 1 pF of pad, `vb_xo` from the bias block, and the top level's loads on `ref` (`benches/measures/ref_phases.inc`) |
| `logic` | command, `benches/logic.py`, no corners | `failures` of the self-checking logic bench and `unknown_outputs` of the reset test |

Every command bench prints `bench_cpu_s`, the CPU seconds of its own process and of every run it started, and a bench process runs at most two ngspice decks at once, the `model` bench four (`sim/ngspice.py`). No bench reads a file that another bench wrote.

The loop bench first tunes the oscillator on the oscillator bench's deck and fits the whole loop in open-loop runs: the control voltage for 6.4 GHz within 0.5 MHz, and the crystal delay that puts the sampling instant 5 ps ahead of the tank's stable zero crossing. Three runs then go side by side.

- The transistor run has every block as transistors, with the supply fed through 1 nH and 0.2 Ohm and the crystal through 50 Ohm. It starts in lock with the reference 5 ps early, closes the sub-sampling loop 2 ns before the first counted edge, and runs ten reference cycles. It counts the tank's cycles, `out`'s cycles and `fb`'s edges over the ten cycles, and prints `transistor_count_error`, the worse of the tank's and `out`'s errors against 320, `transistor_divider_count_error`, `fb`'s edges against ten (the project row `divider_count`), `transistor_correction` (+1 when the charge on C1 moves the output toward the reference), `transistor_power_mw` over the last five cycles and `transistor_vdd_ripple_mv`, the peak-to-peak supply in lock.
- The settling run replaces the oscillator and dividers with a behavioural model fitted at the corner (`benches/models/oscillator.spice`); every other block of the loop is transistors. It stops every two reference cycles and steps the reference by 10 ps once the spread of the reference-to-output delay has stayed within 0.3 ps for 16 reference cycles, or at 1 us, then runs 0.5 us more. It prints `settling_wait_ns`, `settling_before_step_ps` and `settling_error_ps`, the spread over the last 16 cycles.
- The model's factors of the loop gain (detector slope, pump gm, pulse, filter) are measured in short block runs, and `step_error_pct` is the largest difference between the loop equations' answer to the same step and the settling run's, as a share of the step.

The measurements (`sim/measure.py`, the bench scripts, `benches/measures/`, `model/fit.py`, `model/loop.py`, `model/noise_budget.py`) are product code with their own tests in `tests/`. The planted faults are patches in `tests/faults/`, each caught by its row: `logic_gate_reset_early` by `logic_bench`, which counts every check of the logic bench but the three listed with their reasons in `model/tb/logic_bench_misses.txt` (a listed check that passes fails the bench), `filter_resistor_short` (the filter resistor a tenth of its length) by `pm_temperature`, the loop equations with the gain factors fitted at -40 C and 125 C, and `pump_steering_swapped` by `pump_tracking_charge`. The layout fault `sampler_dummy_hold_strip_long` in `signoff/sampler.toml` draws the dummy's hold strip 10 um longer, over the rails; `load_balance` reads 0.512 fF at typical, 0.317 at slow and 0.466 at fast with it and catches it (CI runs of 8eded84 and 148ab69).

## Blocks

Figures from each block's own bench in `benches/blocks/`, schematic, at typical unless stated.

| Block | Design | Figures (schematic) |
|---|---|---|
| ref_buffer | modified inverter: crystal-driven N1, P1 pulsed by a comparator that trips at `vb_xo` on the crystal lagged 24 degrees by an `rppd` and MIM, then a kit buffer, delay cell and nand2b, then a driver | with `vb_xo` from the bias block, `ref` high 3.32 ns and low 1.68 ns at 0.6 V pp (3.64 and 1.36 at slow, 3.08 and 1.92 at fast), within 0.05 ns of that at 1.2 V pp, rise 22 ps, 0.16 mW (runs/ref_buffer/CORNER) |
| sampler | PMOS track-and-holds on 5 fF MIM; the switches take the tank through 150 fF couplings and sit at 0.78 VDD from an `rhigh` divider; transmission gate to the sampler gates, inverter to the dummies, whose hold nodes carry 6.32 fF copies of the pump input | Kpd 36.1 mV/ps on the real oscillator (29.5 slow, 39.3 fast; `benches/sampler_kpd.py`, runs/kpd/final), 29.9 mV/ps at its held zero in the model fit's detector run at the lock band (18.8 slow, 36.4 fast) |
| pulser | a kit flip-flop arms on the rising edge of `ref`, and two more pick the next full high phase of `div800`; both pulse edges come from `div800` | one pulse a reference cycle at every `div800` phase with `ref` high or low for as little as 0.9 ns, 1.0 to 2.35 ns after `ref` rises, width 0.607 to 0.622 ns against 0.625, 0.1 mW (runs/pulser_fix) |
| ss_pump | NMOS pair degenerated by 55 kOhm of `rppd` with cascoded tails always on, folded into PMOS cascodes; one output steered into `vctrl` for the pulse, the other on a dump node that a follower holds at `vctrl`; no trim | gm 12.5 uA/V, 34 nA at zero input with `vctrl` at 0.6 V (0.48 uA at 0.3 V, -0.93 uA at 0.9 V), 7.08 fF input, 0.1 mW (runs/me/pump107) |
| loop_filter | 10 kOhm `rppd` with 25 pF and 1.7 pF MIM, NMOS presets on both nodes | preset from 0.1 V to within 10 mV of `vmid` in 12.5 ns (35.5 at slow and -40 C) |
| vco | complementary cross-coupled pair, 3 mA tail behind a 16 kOhm, 15 pF noise filter (a pole near 0.5 MHz), three varactor sections biased at VDD, 0.87 VDD and 0.58 VDD, 4-bit MIM bank | amplitude 0.48 V, 3.0 mW (runs/kpd/final); the tail gate settles within 0.8 mV 1.6 to 2.5 us after the bias turns on (runs/tail_noise), and the tank starts 0.54 us after it (0.71 slow, 0.41 fast; runs/start) |
| coil | 1 nH with 4.02 Ohm in series (Q 10 at 6.4 GHz), 25 fF to substrate at each end | |
| bias | constant-gm reference with start-up, four 20 uA outputs, `vmid` from a switched strong divider during presets, `vb_xo` from a 5 uA diode of the crystal NMOS's length, so it follows that device's threshold (0.454 V at typical, 0.456 at slow, 0.439 at fast) | 19.6 uA (22.8 slow, 18.7 fast, 13.2 to 30.9 over the crossings), 0.16 mW |
| output_buffer | three CML stages with `rppd` loads, AC-coupled, into a split-level driver with keepers | 11 mW at typical; at slow `clk_cmos` swings only 0.08 to 1.07 V |
| clock_gate | two-flop synchroniser of `out_en`, enable latch open while the clock is low, clocked NAND and driver into 100 fF; `gate_reset` closes the gate through the synchroniser's input, a held reset clears the stored state while the clock is stopped, and the `open` output joins the power enable | 5.6 mW open (6.4 fast, 4.2 slow), 0.3 mW closed; 121 fF on `clk_cmos` open over a settled rising edge (108 slow, 130 fast; runs/gate_load) |
| tspc_stage | nine-transistor TSPC divide-by-two with a width scale | divides to 6.91 GHz at typical and 5.12 GHz at slow through the output buffer with the open clock gate on `clk_cmos` (runs/divider_margin/typ_gate and slow_gate) |
| pfd | two kit flip-flops, and2 and three inverters in the reset | reset pulse 497 ps (709 slow, 356 fast), linear to 5 ps, no dead zone |
| helper_pump | cascoded 200 uA mirrors steered into `vctrl` or a followed dump node; a kit flop holds the enable to the next fall of `fb` | up and down matched within 3.1% over the window at typical (7.2% at slow), at most 0.84 nA leakage when off; `helper_en` falling 0 to 1 ns after `fb` moves `vctrl` by at most 0.03 mV (0.04 fast, 0.01 slow) against a fall 2 ns after it, from 0.62 mV (0.97 slow) before the hold (`benches/blocks/handover.sp`, runs/handover) |
| tune_monitor | window comparators at 0.3 V and VDD - 0.3 V from a switched `rhigh` divider, comparator against `vmid` with hysteresis | thresholds within 17 mV, 26 uA on |
| phase_monitor | kit cells: divide-by-8, `div400` counter cleared by `ref`, three-sample lock window from matched delay lines | window -1.09/+0.98 ns, `ref_missing` 3.9 reference cycles after the last edge |

## Repository

| Path | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block; `alsspll.spice` (top level) and `divider.spice` are parents, included by the decks |
| `rtl/` | the logic: `alsspll_control` (top), `sequencer`, `reference_monitor`, `lock_detector`, `registers`, `synchroniser`, and the reset test in `rtl/tb/` |
| `model/` | the real-number model of each block, its testbenches in `model/tb/`, the fit, the loop equations and the noise budget; `model/params/typical.txt` is a fit at typical that the logic bench uses |
| `benches/` | sign-off benches, block benches in `benches/blocks/`, measures that the decks include in `benches/measures/`, the behavioural oscillator of the settling run |
| `sim/` | corner headers for design runs, the ngspice runner, the measurements |
| `layout/` | `draw.py`, the layout of the sampler and the reference buffer, and `plot.py`, their plot |
| `signoff/` | the configurations, the locked limits (a copy, never edited) and `pending` |
| `doc/` | the design review table, the crossings, design failures with cause and fix, plots and their generators |
| `tests/` | measurement tests, their cases, and the planted faults in `tests/faults/` |

The plots in `doc/figures/` are made by `doc/plots.py` (tuning curves, lock transient) and `model/noise_budget.py --replot` (phase noise) from the run folders named in each plot, and by `layout/plot.py` (layout) from `build/gds/`.

## Design notes

The whole transistor loop has about 1,300 PSP devices, 27 kit flip-flops among them, and runs at about 50 ms a time point. A 1 us settling run on all transistors would take about five hours a corner at that rate, which is why the loop bench uses the two runs above.

The oscillator bench now carries the loop's real loads and its bias block, and measures after 12 ns, when the varactor bias and the tail have settled from start-up. Against the loop bench's open-loop fits at the same band and control voltage it reads within 5 MHz at typical and slow and 11 MHz at fast (runs/oscillator/final, against the fits of the previous CI run); before, it read 25 to 113 MHz low.

The detector gain depends on how far the sampler's switch can follow the tank while it tracks. With the switch's gate drive taken from the tank's common mode, Kpd moved from 18 to 38 mV/ps over the corners. With the switches on couplings at 0.78 VDD it moves from 29.5 to 39.3 mV/ps, and to 24.3 at slow and -40 C, where the tail current itself falls (`kpd_over_temperature` in `signoff/pending`).

The bias current's noise pushes the oscillator through its tail, about 15 MHz per uA of bias. Behind a 1 kOhm, 150 fF filter, a pole near 23 MHz above the loop bandwidth, it gave 1.8 to 2.4 ps of jitter alone. The tail gate now sits behind 16 kOhm and 15 pF, a pole near 0.5 MHz, which brings that share to about 0.54 ps (runs/tail_noise/noise2, an estimate that leaves out the filter resistor's own noise, about 0.23 ps more by hand). The gate then needs 1.6 to 2.5 us from the bias turning on to settle within 0.8 mV. The tank and `clk100` start when the gate crosses the pair's threshold, 0.41 to 0.71 us after the bias, and the sequencer's BIAS state then lasts 192 `clk100` cycles, so the band search begins 2.3 to 2.6 us after the bias turns on (`doc/failures/vco-tail-bias-noise.md`, `doc/failures/model-oscillator-start-at-power.md`).

The sequencer drops `helper_en` on a `clk100` edge, which comes with a rising `fb` edge, so the fall reached the helper pump inside the pfd's reset pulse. Where it met the leading edge of a pulse it let a part-formed pulse through, up to 1.26 mV on `vctrl` at slow in a 10 ps sweep. The pump now keeps itself on until the next fall of `fb`, mid-cycle, and the model's `helper_pump` does the same (`doc/failures/helper_pump-handover-cuts-leading-edge.md`).

The lock window of the phase monitor is about 1 ns each side of the reference edge (-1.09/+0.98 ns at typical), because after hand-over the loop holds the tank edge and `fb` drifts with the divider delay over temperature.

The divider and oscillator benches stood in for the clock gate on `clk_cmos` with a MIM of about 40 fF. With the real gate open, the first TSPC stage divides only to 6.91 GHz at typical, and `divider_margin_pct` moves from 12.5 to -1.25 there and from -16.3 to -27.50 at slow (schematic, runs/divider_margin/typ_gate and slow_gate). A MIM of the gate's own 121 fF does not reproduce the failure (runs/divider_mim). The gate's clocked NAND pulls the clock's high level down by 34 mV and its low level up by 29 mV at 7 GHz, and the first stage, already short of swing on the buffer's rounded clock, skips cycles (`doc/failures/divider-clock-gate-on-clk_cmos.md`). The divider bench therefore carries the real gate, and the model's divider top comes from the same chain. The oscillator decks carry a MIM of the gate's measured input instead, because the real gate made each deck 80% slower and the tank does not see the clock's levels.

The plan budgeted 5 mW for the output buffer. At the slow corner the kit's devices need three CML stages and a large driver to give full swing at 6.9 GHz, and the buffer takes about 11 mW at typical. A buffer with a self-biased output inverter gave a full-swing 50% clock at every corner for 2 mW more, but the gate's timing was set on the rounded clock and failed on it (`doc/failures/output_buffer-gate-closing-with-square-clock.md`).
