# output_buffer: self-biased driver short of the rails at slow

With two CML stages AC coupled into a self-biased driver pair (gates at the trip point through `rhigh` from the output), the schematic reached only 0.41 to 0.77 V at `clk_cmos` in `benches/blocks/output_buffer.sp` at slow_1p14V_125C, 6.9 GHz and a 0.3 V tank, because 0.5 V peak to peak around the trip point leaves both driver devices close to threshold. The NMOS driver now takes the CML output directly, so its gate reaches nearly VDD, and the PMOS gate is AC coupled and held at about half the output average by a `rhigh` divider, so it swings close to ground. The same run then gave 0.13 to 0.94 V, and typical reaches the rails with a duty cycle of 49%.
