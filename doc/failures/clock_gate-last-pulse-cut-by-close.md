# clock_gate: closing enable cut the last pulse at typical

After the synchroniser was widened for the output buffer's clock, `second_q` rose about one stage earlier after the rising edge, while the wider clocked NAND discharged `gate_y` more slowly into the larger first driver stage. `gate_x` then fell before `gate_y` had fully discharged, and the last pulse of each burst was 37.4% of the period at typical in the `gate.sp` testbench (schematic, ideal timing of `out_en` at 16 phases). The pull-down of `gate_x` is now driven through two small inverters from `second_q`, so the enable falls five stages after the rising edge, and the last pulse is 47.7 to 49.1% at typical.
