# clock_gate: latch-based gate gives short first pulses on the buffer's clock

The candidate gate keeps the input gate, the held reset and the TSPC synchroniser, and replaces the enable half latch, the delayed close and the three driver inverters with a latch that is transparent while the clock is low, a static clocked NAND and one 18/34 um output inverter. The latch raises `gate_x` through a PMOS stack gated by the enable and by `clk_cmos`, and lowers it through an NMOS driven by `gate_close`, a node that can only rise while the clock is low. `gate_x` therefore changes only in the low phase, so a pulse that starts always completes. The netlists are kept in `runs/gate_fix` (`gate_l.spice` with three flip-flops, `gate_u.spice` with two) and are not in `ip/`.

On a 0 to VDD square clock with 50 ps ramps (`runs/gate_fix/probe_template.sp`, out_en and gate_reset at 16 phases) the three-flip-flop version met the row at every corner in the schematic.

| Corner | Shortest high, % | Shortest low, % | Run |
|---|---|---|---|
| typ_1p20V_27C | 45.8 | 49.6 | `runs/gate_fix/probe_l_typ` |
| slow_1p14V_125C | 45.5 | 49.7 | `runs/gate_fix/probe_l_slow` |
| fast_1p26V_m40C | 49.4 | 50.3 | `runs/gate_fix/probe_l_fast` |

On the output buffer's clock in `benches/gate.sp` the first pulse after each opening is short. With two flip-flops, and with the buffer's output inverter at 50/86 um on a 1.5 kOhm bias (`runs/gate_fix/buffer_d.spice`), the schematic gave the following.

| Corner | min_pulse_pct | First pulses, % | Run |
|---|---|---|---|
| typ_1p20V_27C | 7.8 | 11.5 to 13.8 | `runs/gate_fix/full_ud_typ` |
| slow_1p14V_125C | 19.2 | 29.7 to 40, with 19.2 and 20.2 at two phases and 24.8 after the restart | `runs/gate_fix/full_ud_slow` |
| fast_1p26V_m40C | 45.6 | 45.6 and above | `runs/gate_fix/full_ud_fast` |

Each run closed 48 times and dropped power 17 times. At typical `second_q` falls within 60 ps of the rising edge, but the two inverters that drive the 20 um latch pull-up settle only 15 to 55 ps into the low phase. `gate_x` reaches 0.74 V by the next rising edge, so the first evaluation discharges `gate_y` to 0.3 V only and the pulse is 11.5% wide (`runs/gate_fix/debug_full_u_typ`, 28.65 to 28.85 ns). Driving the pull-up directly from a widened second flip-flop (`gate_w.spice`) gave 39.3% at typical (`runs/gate_fix/full_w_typ`) but still left first pulses of 20 to 32% and a shortest pulse of 17.8% at slow (`runs/gate_fix/full_w_slow`). There `second_q` stays near 0.35 V for a whole cycle, because its 8 um stack cannot pull about 26 um of gates down within one high phase, and `gate_x` reaches only 0.9 V by the first evaluation (`runs/gate_fix/debug_full_w_slow`, 25.7 to 26.1 ns). A 12 um stack (`gate_x.spice`) gave 17.7% at slow and 20.1% at typical (`runs/gate_fix/full_x_slow`, `runs/gate_fix/full_x_typ`).

An earlier form let one clocked node drive both halves of the latch output. At slow that node could not rise through its clocked PMOS stack into 24 um of gates within the low phase, so `gate_x` fell during the next high phase and cut the last pulse to 8 to 18% on the square clock (`runs/gate_fix/probe_j_slow`). Splitting the node into an unclocked inverter for the pull-up and a small clocked stage for the pull-down removed the cut.

The problem stays open. The latch's pull-up enable must settle well before the falling edge at every corner, which needs either an enable path of one stage from the flip-flop or a flip-flop output that changes a whole cycle earlier. The candidate also carries 126 um of clocked gates against 81 um in the released gate, so the output buffer's inverter had to be enlarged (`output_buffer-restart-with-slow-output-bias.md`).
