# sampler: the balance bench ran into its 30-minute time-out under CI load

A CI run of 6ee6d46 on another machine ended SIGNOFF FAIL for `signoff/sampler.toml`: in the layout fault `sampler_dummy_hold_strip_long`, the balance deck at typical had not finished after the 30-minute default time-out, so `load_balance` gave no value there and the fault check could not judge the fault. The clean-clone CI run of the same commit on this machine passed, but its balance runs had taken 27.6 to 28.3 minutes for the rows and 29.3 to 29.8 minutes for the faulted copy, at a load average of 13.2, within seconds of the limit.

Cause: the deck runs four transients (a short quadrature pass, two secant passes and the measured run, 76 ns in all) on five copies of the extracted sampler with its pump and reference driver at 200 points a tank cycle. One corner takes 637 s of CPU alone (ngspice on the signoff run deck at typical, nothing else running), and the CI runs the sampler's configuration beside the whole alsspll sign-off on the same 8 cores, where each run gets under half a core. KLU took 610 s on the same deck and read the same figures, so the solver is not where the time goes.

Fix: the balance bench's time-out is 60 minutes in `signoff/sampler.toml`; the deck and its search, limited by count, are unchanged. The divider margin bench, which took 35 minutes of its 45 at typical in the same CI run, has 60 minutes too.
