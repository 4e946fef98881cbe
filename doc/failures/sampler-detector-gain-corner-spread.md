# sampler: detector gain followed the tank common mode over the corners

On the real oscillator (`benches/sampler_kpd.py`, band nearest 6.4 GHz with `vctrl` at mid window) the detector gain was 18.0 mV/ps at slow, 27.4 at typical and 38.0 at fast, -34% and +39% against the plus or minus 15% that the loop's bandwidth row allows. The tank amplitude was the same at all three (0.48 V), and over temperature at typical the gain moved by under 3%. The spread came from the PMOS switches alone. Their gate drive is the tank common mode, which the oscillator's PMOS pair sets at 0.64 V at slow, 0.72 V at typical and 0.80 V at fast, so the switch sat near its threshold at slow. The switches also open at the bottom of their gate edge, which the 0.8 um transmission gate slowed with the switch gates behind it.

Wider switches did little. At 16 um, with the transmission gate and dummy inverter scaled alike, slow rose only to 20.7 mV/ps, because the larger gates slowed `ref` from 25 to 35 ps. A 3.2 um transmission gate alone gave 23.7 at slow and 33.0 at typical (-28%).

The switches now take the tank through 150 fF MIM couplings and sit at 0.78 VDD, set by an `rhigh` divider inside the cell, with the 3.2 um transmission gate. The gain is 29.5 mV/ps at slow, 36.1 at typical and 39.3 at fast (-18%, +9%), so slow still misses by 3 points. The held common mode rose from about 1.0 V to 1.09 V at slow, 1.13 V at typical and 1.19 V at fast, and the hold nodes peak at 1.51 V at fast during tracking, 0.13 V higher than before. The pump's input pair must stay in saturation at that level.

With the switch mended, the temperature ends of typical read 32.9 mV/ps at -40 C and 37.6 at 125 C (-9%, +4%), and fast at 125 C reads 38.0. The cold slow crossing reads 24.3 (-33%), but there the tank amplitude itself falls (`bias-vco-tail-at-cold-slow.md`).

The faster sampler gate upsets the hand-over to the dummies. On the block bench at typical (pump stand-in raised to the 5.44 fF that the dummies copy) the tank load is 18.05 fF with the sampler tracking and 18.58 fF with the dummy tracking, 0.53 fF apart against 0.25, with gate gaps of 22.8 ps at the rising edge and -16.2 ps at the falling edge. The dummy inverter is still sized for the old transmission gate and is not retuned yet. That figure came from the block bench's plain capacitor in place of the pump. With the real pump as load the difference was set by the dummies' copy of the pump input (sampler-dummy-copy-heavier-than-pump.md).
