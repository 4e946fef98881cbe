# ss_pump: trim loop rang for tens of nanoseconds

The replica node and the trim gates are both high-impedance nodes, so the trim loop had two low poles and rang with a 16 ns period (150 fF on the trim gates) or a 45 ns period (1.9 pF on the replica node) after a 50 mV step of vctrl. A 100 kOhm resistor from the replica to vctrl damped it, but it turned the few millivolts of amplifier offset into up to 70 nA of pump offset. A 30 kOhm resistor in series with 1.9 pF from the replica to vctrl gives the lead at loop frequencies and carries no DC current, so the loop settles in about 20 ns and the offset stays within a few nanoamperes.
