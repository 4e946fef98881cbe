# ss_pump: gm first centred on the wrong detector gain

With the sampler's switches moved onto AC couplings, `benches/sampler_kpd.py` read 36 mV/ps at typical, and the pump's degeneration went from 27 to 87 kOhm to bring the product of Kpd and gm back to the plan's nominal (tracked gm 7.77 uA/V, runs/pumpgain). The loop itself sees less: the model fit's detector run gives 27.5 mV/ps at the fitted band, and the loop equations with that figure and the pump's 22.5 uA/V gave a step response within 7.6% of the settling run (runs/me/loop_typ). With 7.7 uA/V and 27.5 mV/ps the model's bandwidth fell to 2.2 to 2.4 MHz at typical, which leaves the slow corner under 2 MHz. The degeneration is now 55 kOhm (rppd 0.5 by 107 um), 12.5 uA/V with held inputs (runs/me/pump107), which puts the model's bandwidth near 3.1 to 3.8 MHz at typical. The sampler's dummy copies follow the pump's input, now 7.08 fF.
