# output_buffer: self-biased output inverter runs below 50% at slow

The output inverter is biased from its own output through `rhigh`, so its input sits at the output average. This is a weak correction, because a sine of about 0.35 V peak at the inverter input moves the duty by only about 1% for each 10 mV of threshold error. With the inverter's threshold near 0.53 V at slow_1p14V_125C, the loop settled at 48.0 to 48.4% duty in the schematic (`runs/buffer/p_v3bs71`, `runs/buffer/gate_slow_v3b`). The gate testbench at slow then gave steady output pulses of only 34 to 38% high, and one closing of the gate was missed, because the gate's driver chain shortens the high phase at this corner by about 12% of the period. The gate's own testbench gives 39.4% at its output for a 49.9% clock at slow (`runs/buffer/cg_slow`).

The bias is now pulled about 6% below the output average by 240 kOhm of `rhigh` to ground. `benches/blocks/output_buffer.sp` then gives 49.5 to 51.1% at every corner and crossing, and the steady pulses at the gate's output are 45 to 48% at slow (`runs/buffer/final_block_*`, `runs/buffer/gate_slow_final`).

The buffer with this output inverter was not kept (`output_buffer-gate-closing-with-square-clock.md`).
