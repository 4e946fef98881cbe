# vco: bias noise through the tail set the jitter

The tail device XMT copies the 20 uA diode XMD 150 times through a low-pass filter on its gate. XRF is about 16 kOhm of `rppd` and XCF is 15 pF of `cap_cmim`, 100 um by 100 um (0.01 mm² of MIM, which can sit over the oscillator's devices but not over the coil). With the diode's 4 kOhm the time constant is about 300 ns, a pole near 0.5 MHz, so the bias block's noise is 18 dB down at the 4 MHz loop bandwidth. The 15 pF also holds the gate against the tail's 12.8 GHz ripple and against the charge that the starting oscillation couples in through Cgd.

## Cause

The oscillator moves about -16 MHz per uA of bias current. The bias block's noise into the diode (62 pA/rtHz at 10 kHz, 8.7 pA/rtHz at 1 MHz) reached the tail through 1 kOhm and 150 fF, a pole near 23 MHz. The loop barely suppresses noise near and just below its bandwidth, so this one source made almost all of the jitter.

## Jitter

The figures below are estimates from .noise of the schematic and simulated sensitivities, at typ_1p20V_27C with `model/params/typical.txt`. The earlier filter was run on a copy of the cells (`runs/tail_noise/noise0`), the present one in `runs/tail_noise/noise2`.

| Source | 1 kOhm, 150 fF (fs) | 16 kOhm, 15 pF (fs) |
|---|---|---|
| ref_buffer | 201 | 201 |
| crystal | 34 | 34 |
| sampler | 12 | 12 |
| ss_pump | 50 | 50 |
| loop_filter | 47 | 47 |
| vco | 100 | 91 |
| bias | 1790 | 539 |
| total | 1806 | 588 |

The budget does not list the filter resistor's own thermal noise. Referred through the diode, it adds about 225 fs now and added 260 fs with 1 kOhm (`runs/tail_noise/estimate/resistor_share.py`), so the total is about 0.63 ps. The parameters of the `runs/me/m2_typ` fit give a narrower loop, under which the earlier filter read 2410 fs. Scaled from that run, the present filter gives about 0.93 ps for the bias block and 1.0 ps with the resistor, so you should rerun the budget whenever the fitted parameters change.

## Oscillator

The oscillator bench (`benches/vco.py`, 12 to 17 ns, 3.125 ps steps) gives these figures for band 8. The earlier filter ran on a copy of the cells in `runs/tail_noise/vco2_baseline_*`, the present one in `runs/tail_noise/vco3_*`.

| Corner | Band 8 before (GHz) | Band 8 now (GHz) | Kvco before (MHz/V) | Kvco now (MHz/V) |
|---|---|---|---|---|
| typ_1p20V_27C | 6.3372 to 6.4743 | 6.3355 to 6.4702 | 228.5 | 224.5 |
| slow_1p14V_125C | 6.3423 to 6.4672 | 6.3416 to 6.4655 | 231.3 | 229.4 |
| fast_1p26V_m40C | 6.2935 to 6.4395 | 6.2889 to 6.4298 | 221.2 | 213.5 |

Bands 0 and 15 move by 15 MHz at most. Kvco falls by 1.7% at typical and by 3.5% at fast. The fall at fast is not a settling error, because 120 ns runs of both filters at the window's ends show the same 3.7% (`runs/tail_noise/gain*_fast_*`, with the 20 pF first cut). The earlier gate's 12.8 GHz ripple is the likely cause, but this has not been checked. Run for 60 ns on an ideal 20 uA (`runs/tail_noise/block_long*`), the tail current rises by 0.6 to 1.7% and the amplitude by 0.3 to 1.0%. Note that the block bench `benches/blocks/vco.sp` measures over 2 to 4 ns. It used to read the earlier gate's start-up kick there (2.85 mA at typical), and it now reads the settled 2.58 mA.

## Settling

The run folders named here and below are in `runs/tail_noise`, and the decks come from its `settle.py`, which runs the oscillator bench's oscillator with its bias block and loads. Started from the operating point (`settle0_*` for the earlier filter, `settle2_*` for the present one), the frequency error against the end of a 320 ns run is as follows.

| Corner | Filter | Error at 17 ns (MHz) | Error at 67 ns (MHz) | Error at 217 ns (MHz) | Gate error at 17 ns (mV) |
|---|---|---|---|---|---|
| typ | earlier | -4.3 | 0.0 | -0.2 | +0.90 |
| typ | present | -1.3 | -1.2 | -0.2 | +0.32 |
| slow | earlier | +3.9 | +1.2 | +0.2 | +0.54 |
| slow | present | +6.0 | +2.0 | +0.3 | -0.50 |
| fast | earlier | -10.9 | -0.9 | 0.0 | +1.01 |
| fast | present | -8.7 | -3.8 | -0.7 | +0.73 |

The starting oscillation no longer kicks the gate by 2 to 5 mV. The gate's operating point while oscillating still differs from the DC one by up to 0.8 mV, and that step now settles with the filter's time constant, so it leaves up to 3 MHz that decays over about 0.5 us. The rest of the early error is the settling that the oscillator bench puts down to the varactor bias nodes behind 60 kOhm.

After the bias turns on, the gate charges through XRF with the 300 ns time constant. The logic's clock comes from the oscillator, so the sequence starts only when the oscillator does, and the band search begins at least 0.52 us later (BIAS and REFERENCE).

| Corner | Oscillator starts | Gate within 4 mV (about 15 MHz) | Gate within 0.8 mV (1% of tail current) | Run |
|---|---|---|---|---|
| typ, earlier filter | 25 ns | 47 ns | 57 ns | `enable0_typ` |
| typ | 0.50 us | 1.5 us | 2.0 us | `enable2_typ` |
| slow | 0.54 us | 1.9 us | 2.5 us | `enable2_slow`, extrapolated with its 400 ns time constant |
| fast | 0.38 us | 1.2 us | 1.6 us | `enable2_fast` |

At typical the gate is 21 mV short (about +90 MHz) when the search begins, 4 mV (+17 MHz) when the first bit is decided, and under 1 mV (+3 MHz) at the second. The first bit chooses between bands 456 MHz apart, but the search has not been simulated with this start. To begin the search within 0.8 mV at every corner, BIAS would need about 190 cycles instead of 32, which adds 1.6 us to the lock time.

## Options not taken

- A lower mirror ratio needs more current from the bias block. Its noise grows as the square root of its current, so four times the current only halves the bias term.
- A MOS device across XRF cannot speed the start. The diode node sits at 0.46 V, so such a device conducts only while the gate is more than a threshold below it, and the bias block's 20 uA already flows through XRF at that point.
- A follower from vdd, turned off by a threshold detector on the gate, stops 62 to 127 mV short at the three corners (`runs/tail_noise/trip`). It starts the oscillator, and with it the clock, about 0.4 us sooner, so the error at the band search stays the same.
- 20 kOhm with 20 pF (`noise1`, `enable1_typ`) gives 385 fs but needs 2.5 us to come within 4 mV at typical.
