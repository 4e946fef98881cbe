# helper_pump: the up switch leaked 1.6 nA into vctrl while disabled

With 20 um PMOS switches the disabled pump leaked 1.6 nA into vctrl at slow and 2.0 nA at fast and 125 C. The current comes from the n-well through the gate-edge junction of the diffusion on vctrl, so it does not depend on the gate or the other terminal and scales with width. The switches were cut to 12 um, which gave 1.23 nA at fast_1p14V_125C and cost about 2% of mismatch at the window top. They are now 8 um (helper_pump-leakage-not-drain-area.md).
