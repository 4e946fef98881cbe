# clock_gate: the ordered close cuts the last pulse at typical

In the ordered case of the stop bench, `out_en` falls at 3.58 ns, `gate_reset` rises 2 ns later and the clock starts to decay 2 ns after that. At typical the gate passes seven more pulses, and the last one (4.560 to 4.606 ns) is 29.9% of the period, against 39.7 to 43.6% for the six before it (schematic, `runs/clock_gate_stop/typ_1p20V_27C`). No pulse follows the reset or the decay.

On the bench's clock, which swings only 0.26 to 0.89 V at typical, `first_q` falls over three cycles through half levels of about 0.55 and 0.2 V, and `second_q` rises in two steps, to 0.35 V and then to 1.1 V. `close` then pulls `gate_x` down between 4.44 and 4.55 ns, while the next evaluation is under way, so `gate_y` discharges only partly (`runs/clock_gate_stop/explore`, deck `case3.sp`). This is the half-level hazard of two TSPC flip-flops (`clock_gate-two-flop-half-level-runt.md`) meeting the close timing of `clock_gate-last-pulse-cut-by-close.md`, whose margin was set on the output buffer's clock.

At fast the ordered close gives no short pulse (41.4%), and at slow the gate gives no pulse at all on this clock (`clock_gate-first-pulse-on-kit-inverter-clock.md`). The gate is not changed, and the runt stays open.
