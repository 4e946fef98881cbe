# ss_pump: tracking bench found no operating point with several copies

At fast_1p26V_m40C the three-copy tracking deck of `benches/pump_tracking.py` stopped before the first time point: gmin stepping, source stepping and the transient operating point all failed, and every node voltage came out as not a number (run folders `runs/pump/final2_fast` and `runs/pump/final3_fast`, log of the first kept as `runs/pump/final2_fast_op_failure.log`). With the sampler's coupled switch inputs the two-copy timing deck failed the same way at typical (`runs/pump/early_typ`). The same decks had converged at other tank phases, and only through gmin stepping, so the operating point of several reference buffers, samplers, pulsers and pumps in one matrix sits at the edge of convergence. Starting each tank at its common mode, a transient ramp (`optran`), more gmin and source steps and a looser reltol did not help, while one copy alone converged at once. The bench now runs each copy in a deck of its own and still tries the other operating-point settings in turn.
