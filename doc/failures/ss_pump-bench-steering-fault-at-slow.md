# ss_pump: the steering fault stays under 0.5 fC at slow

With `tests/faults/pump_steering_swapped.patch` applied, `benches/pump_tracking.py` gives a `tracking_charge_fc` of 0.42 fC at slow_1p14V_125C, under the row's 0.5 fC. It gives 1.38 fC at typical and 0.61 fC at fast, so the `pump_tracking_charge` row catches the fault at those two corners only. The `pump_tracking_gm` row fails at all three.

| corner | tracking_charge_fc, decks at T_TANK/50 | tracking_charge_fc, present decks | gm_ratio, present decks |
|---|---|---|---|
| typ_1p20V_27C | 1.347 | 1.378 | 0.688 |
| slow_1p14V_125C | 0.410 | 0.421 | 0.822 |
| fast_1p26V_m40C | 0.609 | 0.606 | 0.606 |

The runs are schematic, in `runs/pump/fault_before_*` (the bench with every deck at T_TANK/50) and `runs/pump/fault_*`.

The copy with the pulses off sits at the held zero, so with the fault it sends only the offset current and what is left of the tracked difference into vctrl. At slow the offset (-73.9 nA, about -0.37 fC a cycle) and the tracked part partly cancel, and the three counted cycles read -0.20, -0.31 and -0.42 fC. The copies at the tank 5 ps either side hold -169 and +151 mV at slow. With the fault and the pulses on they carry -6.2 and +5.3 fC a cycle, against -1.0 and +0.8 fC without it (`runs/pump/fault_slow`, `runs/pump/after3_slow`), so copies at those phases with the pulses off would read several femtocoulombs with the fault. They are not built yet.
