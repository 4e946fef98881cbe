# ss_pump: flipped followers overload while the inputs track the tank

During tracking the inputs swing 0.8 V peak differential at 6.4 GHz, far beyond the linear range of Ib times R (about 0.2 V), so each follower leaves regulation twice a tank cycle and its follow node runs towards a rail. After the hold starts, that node is recovered by the 10 uA follower current through about 15 fF, so a pulse 0.3 ns into the hold sees a pump that has not settled (22.7 uA/V and a charge of -0.11 fC at zero input in ss_pump_track at typical, against 26.4 uA/V and -0.011 fC with held inputs). The follower pump was replaced by the plain folded form, whose pair runs from its tails all the time and has no follow nodes to recover (`ss_pump-fold-node-recovery.md`).
