# loop_filter: preset too slow at slow and cold

The crossing run of the `loop_filter` bench at slow_1p14V_m40C found no crossing of `vmid` minus 10 mV within its 100 ns window. With 600 ns the plate reached it 96 ns after the preset edge, against the 50 ns that each search trial gives the preset. The NMOS switches see only `vdd - vmid`, 0.57 V, of gate drive, and slow transistors at -40 C leave them about 0.1 V of overdrive. The plate switch went from 20 um to 60 um and the `vctrl` switch from 4 um to 8 um. The preset now takes 35.5 ns at slow_1p14V_m40C and 12.5 ns at typical (runs/me/lf, schematic). Off, both gates sit at 0 V with the sources at 0.3 V or more, so the wider switches add no leakage that matters.
