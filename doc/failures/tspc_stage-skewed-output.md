# Skewed output inverter lost the high level

An output inverter skewed towards its NMOS let a half-charged qb still pull the output low at 8 GHz in the slow corner, but its weak PMOS then left the output at 0.71 V at 8 GHz in the typical corner, so the next stage stopped dividing. A buffer of two inverters added delay and failed in the same way. The cell keeps a balanced inverter (2.1 um PMOS, 1.6 um NMOS).
