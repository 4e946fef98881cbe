# helper_pump: 100 ps pulses were swallowed

With the 20 um PMOS switches driven straight from a nand2_1, a 130 ps up pulse delivered less than 1 fC instead of about 27 fC, because the switch gate never fell far enough to turn on. An inv_2 and inv_4 after each gate brought the charge of the same pulse to about 17 fC. The rest is lost because the dump node sits tens of mV below vctrl after a long pulse, and the source node must charge across that difference before current reaches vctrl.
