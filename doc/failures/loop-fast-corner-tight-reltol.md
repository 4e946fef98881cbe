# Loop bench: a tighter reltol tripled the fast corner's runs

At fast_1p26V_m40C the first open-loop fit deck found no operating point under the transient ramp or under gmin stepping, and the next setting in the list, `reltol=1e-4`, found one. That setting then served the whole transient, and the bench tried it first on every later deck of the run. The settling run took 278,487 time points and 2692 s against 80,577 points at slow, and the open-loop fits took 31,000 points against 10,000 (CI run of commit d422f83). It was the longest run of sign-off.

The bench now keeps the tighter settings to the operating point alone. When a deck's operating point fails, an operating point of the same deck is found under the other settings in turn, and the deck runs again under its first setting with `.nodeset` on every node at the values found. At fast the fit found its operating point in 2 s under `reltol=1e-4`, and the run itself used the default tolerance (runs/fastconv/loop_fast, schematic).

| Run at fast_1p26V_m40C | Before (CI run of d422f83) | After (runs/fastconv/loop_fast) |
|---|---|---|
| fit0 time points | 31,151 | 10,269 |
| settling run | 278,487 points, 2692 s | 105,226 points, 1150 s |
| settling_error_ps | 0.162 | 0.126 |
| step_error_pct | 3.7 | 7.3 |
| transistor_count_error | 0 | 0 |

The CI figure was taken under the load of a whole sign-off run, and the new one on a machine shared with two block runs.

The full transistor deck at typical then found no operating point under the transient ramp once the helper pump had its longer full-swing gate chains (helper_pump-short-pulse-gate-stages.md). Gmin stepping and `reltol=1e-4` each failed on the operating point alone after about 7 minutes, and `vntol=1e-5 abstol=1e-11` found it in 37 s (runs/fastconv/optest_typ, schematic). The operating-point search therefore tries the tighter absolute tolerances first, and once a deck of a run has needed the search, the later decks of that run go straight to it instead of failing for minutes under the ramp.
