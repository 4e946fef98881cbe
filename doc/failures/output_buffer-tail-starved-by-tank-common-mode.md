# output_buffer: tail starved by the tank common mode

With the tank driving the first pair directly, a 0.6 V common mode left the tail at 0.04 to 0.14 V. The tail sat in triode, so the CML current and swing followed the tank common mode and the corner. The tank is now AC coupled through 74 fF, and the gates are biased at a replica Vgs plus 0.3 V (20 uA through 15.6 kOhm of `rppd`), which keeps the first tail at 0.17 to 0.22 V over the sign-off corners in the schematic (operating point, slow_1p14V_125C to fast_1p26V_m40C).
