# vco: cross-coupled pair too small to carry the tail current

The first cut used a 12 um NMOS and 24 um PMOS pair. With both thresholds near 0.5 V, a 1.2 V supply leaves each device only about 0.55 V of gate drive, so the PMOS pair limited the supply current to 0.52 mA, the tail fell into triode and the tank decayed at every band. The pair was widened to 96 um NMOS and 160 um PMOS, which lets the tail set 3 mA with both devices in moderate inversion and brings the common mode to about 0.68 V.
