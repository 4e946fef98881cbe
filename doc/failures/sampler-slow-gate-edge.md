# sampler: wider switches lowered the detector slope

Widening the track switches from 4 um to 12 um dropped the slope around the reference edge from 13.5 to 9 mV/ps, because the small transmission gate then drove the switch gates with edges of about 11 mV/ps, slower than the 16 mV/ps of each tank side, so the instant at which each PMOS opened followed the tank voltage. The switches were kept at 4 um, the reference driver in the testbench was raised to sg13g2_inv_8 and the transmission gate set to 0.8 um, which trades gate edge rate against the turn-on and turn-off gaps with the dummies (about 9 to 12 ps at 0.2 V on the gates).
