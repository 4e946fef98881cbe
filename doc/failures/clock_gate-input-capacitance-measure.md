# clock_gate: input capacitance read a third low

The gate bench took `cin_ff` as the charge into `clk_cmos` over half a period around a rising edge, divided by the supply. Its 200 Ohm drive moves `clk_cmos` only about 0.78 V over that window with the gate as load (0.21 to 0.99 V at typical), so the bench read 74 fF where the charge over the step it really made gives 114 fF. Trial runs with 50 and 100 Ohm drives had given 114 and 100 fF. The output buffer's driver was sized against the 74 fF figure (`output_buffer-output-inverter-size.md`).

The bench now divides the charge by the change of `clk_cmos` over the same window, and reads 113.9 fF at typical (`runs/clock_gate/typ_1p20V_27C`, schematic). The `divider_margin` bench and the model fit's divider runs carry the real `clock_gate` on `clk_cmos`, and the oscillator decks a MIM sized by their own run of the open gate on a settled 50 Ohm drive (120.7 fF at typical, `runs/gate_load`), not by this figure.
