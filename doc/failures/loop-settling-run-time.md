# Loop bench: the settling run took two hours

The first settling run kept every block but the oscillator and dividers, at 50 steps an output cycle. It took 24 ms a time point (about 500 PSP devices, three Newton iterations a point), so 1 us would have run for about two hours. The pfd, the tune monitor, the output gate and the phase monitor, idle in lock and touching the loop only through a disabled pump or a gate, are now left out of it, the step is 20 a cycle of the analytic behavioural tank, the run is 0.45 us, and it runs beside the transistor run.
