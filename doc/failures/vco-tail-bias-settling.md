# vco: tail bias drifted for 50 ns after start-up

With the pump fixed, the ten-cycle transistor run at typical still slipped. The tank's crossing moved from 6 to 65 ps ahead of the reference over nine cycles, while `vctrl` fell by 8 mV, which should have slowed it. The oscillator with its bias alone, run for 300 ns, showed why: its frequency climbed 41 MHz with a time constant near 50 ns. The tail device's gate (about 1 pF with the 150 fF filter capacitor) sat behind the 30 kOhm filter resistor. The growing oscillation kicked it by 9 mV, and the tail current, amplitude and frequency followed its slow recovery. The open-loop fit measured the frequency over 4 to 24 ns, so the counted cycles ran up to 20 MHz faster than the fit. A larger filter capacitor made the kick smaller but the recovery slower, and a tail capacitor made both worse. With the gate on its diode alone the drift settled with about 8 ns, but the whole loop at fast then took 144 ms a time point against 53 ms (6 ns of the transistor deck, same points). The likely cause is the tail's 12.8 GHz ripple on the bias line, since 1 kOhm of `rppd` as the filter resistor brought that run back to 62 ms a point. That resistor keeps the settling: the oscillator alone drifts 5.4 MHz between 16 and 66 ns at typical, against about 19 MHz with 30 kOhm. The loop bench starts its fit and its counted cycles at 16 ns.
