# tune_monitor: fast enable edges kicked vctrl

With the tail currents and node clamps switched at once, the input gates on `vctrl` saw their channel charge appear and vanish within a few nanoseconds, which gave 1.3 to 1.4 mV on the 1.7 pF ripple capacitor (schematic, typ_1p20V_27C). The bias resistor is now split around a 0.5 pF capacitor so every tail ramps over about 100 ns, the input pairs use 0.5 um channels, and the clamps on the pair outputs pass through 4 um channels. The disturbance is now below 0.6 mV at every sign-off corner, and the outputs are blanked for about 100 ns after `monitor_en` rises.
