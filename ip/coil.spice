* Tank coil model
.subckt coil tank_p tank_n vss

* set 1.0 nH between the ends, Q 10 at 6.4 GHz
L1 tank_p mid 1n
R1 mid tank_n 4.02

* add the substrate capacitance at each end
C1 tank_p vss 25f
C2 tank_n vss 25f
.ends coil
