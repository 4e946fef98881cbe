# bias: off preset stage leaked into vmid

With the preset amplifier off, its wide tail and its diode-connected input pulled about 0.6 uA out of `vmid` at fast_1p14V_125C, which moved the weak divider's output 54 mV low (schematic, DC operating point). The amplifier was removed and the weak divider brought down to 50k plus 50k, so the leakage of the off preset switches now moves `vmid` by 4 to 8 mV at the hot fast corners.
