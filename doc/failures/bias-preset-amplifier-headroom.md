# bias: preset amplifier ran out of headroom

A five-transistor follower with an NMOS pair at VDD/2 left its 1 mA tail in triode, because the pair needs about 0.5 V of gate-source voltage at that current and VDD/2 is only 0.57 V at 1.14 V. The tail carried 0.36 mA and the 27 pF preset took 48 ns at typ_1p20V_27C (schematic, benches/blocks/bias.sp), with less margin still at slow_1p14V_m40C. A switched 500 Ohm plus 500 Ohm `rppd` divider replaced it, which presets in 31 to 44 ns at every corner and matches the weak divider's ratio within 4 mV.
