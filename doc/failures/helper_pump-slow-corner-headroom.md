# helper_pump: up current sagged at the window top at slow

At 1.14 V and 125 C the up current at vctrl = VDD - 0.3 V was 8% below the dn current, because the PMOS cascode, its 0.5 um length and a 10 um switch left too little of the 0.3 V headroom. A wider cascode bias diode and 24 um by 0.3 um cascodes brought the mismatch there under 5% in the DC sweep with 12 um switches.
