# helper_pump: 100 ps pulses were still swallowed at slow with inv_4 drivers

At slow_1p14V_125C a 100 ps pulse (126 ps at half swing) delivered -0.7 fC up and 0.3 fC down instead of about 25 fC. The pulse from the driving gate arrives as a triangle that peaks near 1 V, and the nand2_1 that took it straight from the input only fell to 0.43 V, so the inv_2 and inv_4 behind it never switched. An inv_2 ahead of a nor2_2 made the input edge sharp, but the nor2_2's series PMOS only raised its output to 0.75 V, and the switch gate still dipped to 0.81 V. Driving the switch gate straight from a nand2_2 after two inverters gave 6.5 fC. Each path now starts on an inv_2, a second inv_2 restores the true polarity, and a nand2_2 with the enable sees full-swing edges before the inv_2 and inv_4 drivers. A 100 ps pulse then delivers about 15 fC at slow. The rest is stranded on the source node, whose capacitance is mostly the 240 um PMOS cascode, and goes to the dump node after the pulse.
