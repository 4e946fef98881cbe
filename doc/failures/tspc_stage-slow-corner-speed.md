# TSPC stage too slow at 8 GHz in the slow corner

The nine-transistor TSPC stage divides correctly up to about 6.5 to 7 GHz at slow_1p14V_125C, so the 8 GHz margin over the top band is not met there. The rising edge of qb needs two dynamic gate delays (b discharges, then the qb PMOS charges) inside the clock-high phase, and the qb pull-up is cut off when b is precharged at the falling clock edge. Wider devices did not help in a random sizing search of 140 points, because every width that speeds one node loads another node of the same loop, and a keeper on qb latched the stage. A lighter next stage (s=0.7) and a stronger clock driver moved the limit from 6 to about 7 GHz, which is what the cell now uses.
