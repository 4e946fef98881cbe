# divider: a check of the judged edges moved the run's time steps

The `divider_margin` decks and the model fit's chain decks now end once every edge that the count judges is in, instead of running the whole span. The first version halted the transient at set times (`stop when time > t`) every two cycles, counted the output edges in the control section and resumed. ngspice placed a time step on each halt, so every point after the first check moved. At 6.91 GHz at typ_1p20V_27C the outputs after the first check differed from a plain run of the same deck by up to one volt on their edges (`runs/divcpu/judged_typ` against `runs/divcpu/exp25_typ`). The verdict was the same, but a check that moves the waveform it judges could move a verdict near the chain's top.

Fix: the checks halt after a count of time points (`stop after N`), which takes no step of its own. On a diode and RC deck the run with four halts and the plain run agreed to every digit (`runs/divcpu/ctl`, `t3` and `t4`). Every divider bench run at the three corners then matched the plain run of the same deck to every written digit up to its end (`runs/divcpu/after_typ` and `after_slow` against `before_typ` and `before_slow`, `after_fast` against the CI run of 57df192). Because a step can be shorter than the deck's largest step, the points-based checks can come early in time, so the checks go on until half a cycle before the end of the bench's span and then let the run finish.

A second fault came from the count itself. The edges after the start were counted as a mean times a length, which gave 2.9999 for three `fb` edges, so the test against three never passed and a clean divider ran its whole span. The pytest case on sine sources caught it. The count is now compared against 2.5 and 4.5.
