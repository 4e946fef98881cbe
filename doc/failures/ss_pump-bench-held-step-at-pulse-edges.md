# ss_pump: held decks lost charge at the pulse edges on a longer step

To shorten `benches/pump_tracking.py`, its decks were run at T_TANK/25 in place of T_TANK/50. The tank decks kept their figures, but the held decks did not. At typical the zero-input deck gave an offset of -36.99 nA, against -37.50 nA at T_TANK/50 and -37.49 nA in a run of the whole bench at T_TANK/100 (schematic, `runs/pump/exp2` and `runs/pump/fine_typ`). The difference builds up at the edges of each pulse, where the steering switches inject their charge, and it moved `dc_gm_ua_per_v` by 0.01%.

Setting trtol to 1 or reltol to 1e-4 moved the offset by less than 0.01 nA. The default charge tolerance (chgtol, 1e-14 C) is larger than the charges at these edges, so the truncation error does not shorten the step there. A chgtol of 1e-16 or 1e-17, at T_TANK/25 and on longer steps, put the offset anywhere from -37.22 to -37.69 nA. T_TANK/40 gave -37.40 nA.

The held decks now keep T_TANK/50. The tank decks take T_TANK/25 under trtol=1, which gives the tracked gm and the charge with the pulses off of the T_TANK/100 run at typical. Their gm comes from the difference of two copies' charges, so the edge charge cancels there.
