# model: step agreement at slow past 20% with the pump fitted at its held common mode

With the pump fitted at the held common mode that the detector runs find (1.118 V at slow) in place of 0.65 V, the model's pump gm at slow fell from 11.63 to 10.34 uA/V. The loop equations' answer to the 10 ps reference step then lags the settling run more, and `step_error_pct` at slow rose from 13.9 to 20.08 % against 20 (CI run of f6406df, `build/signoff/alsspll/spec/loop/slow_1p14V_125C`, `step_comparison.txt`). The settling run is faster than the model over the whole response: 60 ns after the step it has moved 5.3 ps against the model's 4.0 ps, and it crosses zero near 120 ns against 165 ns. Typical and fast read 8.67 and 8.11 %.

The gap was there before and the pump's high gm at 0.65 V hid part of it. The likeliest cause is the detector's gain at slow: the fit reads 18.8 mV/ps at the held zero with stand-in capacitors for the pump's input, where the sampler on the real oscillator reads 29.5 mV/ps (`benches/sampler_kpd.py`). The detector runs also hold 56 mV below the whole loop's held common mode at slow (1.118 against 1.174 V), which accounts for under 3 % of the pump's gm. No fix is made yet: the detector fit must take the real pump as its load, and the settling run's gain must be measured on its own to tell Kpd from gm. `model_agreement` stands in `signoff/pending` until then.
