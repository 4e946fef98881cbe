# spur bench: held differential drifts from the held zero after the loop closes

The spur bench fits the open loop to 6.4 GHz within 0.1 MHz and the held differential to within 10 mV of zero, and closes the loop there. Over the eight measured cycles that follow four of settling, the held differential then moves by 34 to 125 mV at typical (extracted sampler and reference buffer, mismatch samples 1 and 2), against the 20 mV that review L9 asks for. The spur itself reads -63 to -73 dBc there, far inside -40.

Three attempts, each run at typical with two mismatch samples by `signoff sim signoff/alsspll.toml spur --corner typ_1p20V_27C --samples 2` (run folders not kept):

1. The oscillator's tail gate was started below the bias diode node's mean by the kick that start-up gives it, so that its 240 ns relaxation no longer ramps the frequency (`spur-tail-gate-relaxation.md`). With `vctrl` held open-loop the frequency had risen 1 MHz over 60 ns; after the fix the tail gate sat within 0.01 mV of its mean at the check. The held differential of sample 2 still moved from +3.3 to +100.9 mV (spread 97.6 mV, spur -68.3 dBc).
2. The frequency pull by the held value that the fit allowed for was taken out, since it had read the tail gate's relaxation; the fit then reached 6.4 GHz, but the drift stayed.
3. The pump ran in every fit run, into the holds on the filter, and the fit aimed at the held value where the pump's charge over a reference cycle is nil, the true lock point. In the closed run of sample 2 `vctrl` had stepped down by about 0.55 mV at each pulse with only -10 mV held, about 1 fC a pulse, so the lock point lies well off the held zero; the pump's charge at zero held read about +1 fC a cycle at 0.54 V of `vctrl` on the schematic without mismatch and -3 fC at 0.80 V in sample 2. But in runs of 15 to 18 ns the charge that the holds take still carries the start-up of the varactors' channel charge and of the held value: without mismatch it read -0.22 fC at -161 mV held and +0.32 fC at -172 mV in consecutive runs, and no run of either sample came within the 0.08 fC that 10 mV of held is worth in six runs. The bench went back to the held zero.

Analysis: the locked held value is where the pump's charge a cycle is nil. The pump's block bench gives 34 nA at zero input with `vctrl` at 0.6 V, but in the loop, with the held common mode near 1.09 V, the pulser's real pulses and the bias block's current, its charge at zero held is of the order of 1 to 3 fC a cycle, which at its 7.8 fC/V moves the lock point by 130 to 380 mV of held, 4 to 10 ps of phase at 35 mV/ps. Started at the held zero, the loop walks there at its 4 MHz bandwidth, which takes longer than the bench's twelve cycles. Reaching it needs either a fit run long enough for the holds and the sampler to settle (over twice the CPU of a sample) or a pump whose offset is a small share of its gm, which is the pump's own design. The row `spur_held_spread` stays unmet with these figures.
