# phase_monitor: lock window capped by the fb high time

The first window used two samples of fb, one a window before ref and one a window after it. The late sample then needs fb still high at ref plus the window, so the early edge became the window minus the 2.5 ns high time of fb, and at slow_1p14V_125C the window shrank to -1.0 ns instead of about -1.5 ns. A third flop now samples fb at ref itself and a kit mux picks the early or the late sample by it, which holds the window for any delay line shorter than the fb high time.
