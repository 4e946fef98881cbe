# pfd: testbench stopped on edges 5 ps apart

With a 2 ps maximum step, the run with `fb` 5 ps ahead of `ref` stopped with "Timestep too small" exactly at the `fb` source edge (trap, typ_1p20V_27C, benches/blocks/pfd.sp), because the two source breakpoints fell too close together for the step control. The phase runs now use a 1 ps maximum step, which passes at every offset and corner.
