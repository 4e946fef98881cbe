# sampler: held amplitude well under the tank amplitude

With the tank common mode at 0.65 V and the n-well at vdd, the PMOS switch has only 0.65 V of gate drive against a threshold raised by body effect, so it sits near moderate inversion (about 2.9 kOhm for 4 um at typical) and the held sine reaches 0.28 to 0.37 V of the 0.8 V differential swing (11 to 15 mV/ps instead of 32). Wider switches cannot fix this within the 15 fF tank load, because gate and hold capacitance grow with the width. This is not fixed yet. The options are a higher tank common mode (0.75 V gives 18.5 mV/ps at typical), a gate driven below vss during tracking, or a larger ss_pump transconductance to restore the loop gain.
