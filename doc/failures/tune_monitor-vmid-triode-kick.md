# tune_monitor: vmid input kicked by its own channel charge

With a plain mirror load on the vctrl against vmid pair, the vmid device sat in deep triode at zero current whenever vctrl was well below vmid, and its strongly inverted channel charge was released at each `monitor_en` edge. That moved `vmid`, which has a 25 kOhm source, by 120 mV at turn-off (schematic, typ_1p20V_27C, vctrl at 0.2 V). A symmetric load with a diode on each input drain keeps both inputs in saturation, and the bench now reads below 1.2 mV at every sign-off corner.
