# clock_gate: block bench read the first pulse as the steady duty at slow

`benches/blocks/clock_gate.sp` took its steady figures (`duty_pct`, `out_period_ps`, the output edges, the delay, the open current and the input charge) from the first output pulses after 2.5 ns. At slow_1p14V_125C the gate's first pulse rises at 2.515 ns, so the bench printed that pulse, 39.4%, as `duty_pct`, and an output period of 154.1 ps from the first pulses as they widen. A run of 4.6 ns showed the pulses at 39.4, 46.3, 48.7 and 49.6% and then a steady 49.9 to 50.1% (`runs/clock_gate/explore`, deck `slow_long.sp`).

The steady figures now start five cycles after the first pulse, and the first of the bench's two runs is 4.4 ns long. At slow `duty_pct` is now 50.1% and `out_period_ps` 156.24 ps, and the delay falls from 137.3 to 128.5 ps. The figures at typical and fast move by less than 0.1% (`runs/clock_gate/CORNER`, schematic).

The 200 Ohm drive of this bench no longer gives the 22 ps edges recorded in `clock_gate-bench-drive-duty.md`. With the present gate's clock load, `clk_cmos` swings 0.19 to 1.01 V at typical with 53 ps edges (20 to 80%). The first pulse is therefore also taken on a second run with 50 Ohm, which holds `clk_cmos` within 15 mV of the rails with 23 ps edges (`clock_gate-first-pulse-on-kit-inverter-clock.md`).
