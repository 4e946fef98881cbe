# divider: first stage skips cycles with the real clock gate on clk_cmos

The `divider_margin` and `vco` benches stood in for the clock gate on `clk_cmos` with a 5.1 um MIM of about 40 fF. With the real gate open on `clk_cmos`, as in lock, into the top level's output load, the divider counts correctly only to 6.91 GHz at typ_1p20V_27C, against 7.00 GHz at band 0 with `vctrl` at VDD. At 7.00 GHz the first TSPC stage passes every other input cycle (`div400` periods of 32 cycles), and at 8.40 GHz two of three (24 cycles). `divider_margin_pct` reads -1.25 at typical in the schematic (`runs/divider_margin/typ_gate`), where the bench with the MIM read 12.5.

The gate's input takes 121 fF over a settled rising edge at typical (108 at slow, 130 at fast; `runs/gate_load`). The `clock_gate` block bench reads 74 fF, because behind its 200 Ohm the input swings only from 0.21 to 0.99 V over the edge while the charge is divided by the full supply. The load alone is not the cause. With a linear MIM of the same 121 fF in place of the gate the divider still divides at 7.00 GHz (`runs/divider_mim`). The clock's edges are the same in both runs (33 to 34 ps, 20 to 80%), but with the real gate the clock's high level is 34 mV lower and its low level 29 mV higher, averaged over 16 cycles at 7.00 GHz. The difference peaks a quarter period after each edge. The clocked NAND (28 and 20 um on `clk_cmos`) discharges `gate_y` after each rising edge and precharges it after each falling one, and its gate-to-drain charge pulls the clock's tops and bottoms toward mid-supply. The first TSPC stage, which already lacked swing on the buffer's rounded clock (`tspc_stage-real-buffer-clock.md`), then skips cycles.

At slow the divider counts to 5.12 GHz against 7.06 GHz, and `divider_margin_pct` reads -27.50 against -16.3 with the MIM (`runs/divider_margin/slow_gate`). The model fit's coarser runs put the top at 5.01 GHz (`runs/model/slow`). Just above it the chain passed two of three input cycles at 5.20, 5.40 and 5.60 GHz, but in an earlier fit run `div400` stopped altogether after the warm-up at 5.22 GHz (`runs/model/slow_first/model/fit_chain4`), so the chain can also stop just above its top.

No fix has been made. The divider bench now carries the real gate, and the oscillator decks a MIM of its measured input. The clock path needs a driver that holds the levels under the gate's kickback, or the gate and the divider on clock nodes of their own, and the `divider_margin` row is open at typical as well as at slow.
