# phase_monitor: bisection vectors lost between runs

The testbench bisection loop created its bracket vectors after the first transient, so they belonged to that run's plot and vanished when the next `tran` made a new one. Every vector that a `.control` loop carries across runs is now created before the first analysis, in the constant plot.
