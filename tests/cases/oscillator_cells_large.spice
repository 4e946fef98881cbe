* oscillator deck cells, a whole loop's list with copies of kit cells
.subckt pfd ref fb up dn vdd vss
R1 ref up 1k
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
R1 Y A 1k
.ends
.subckt coil tank_p tank_n vss
L1 tank_p tank_n 1n
.ends
.subckt vco tank_p tank_n vctrl band0 band1 band2 band3 ibias vdd vss
XVAR tank_p vctrl varactor_pair
.ends
.subckt varactor_pair a b
C1 a b 1f
.ends
.subckt bias en preset ibias_vco ibias_buffer ibias_ss ibias_helper vmid vb_xo vdd vss
R1 vdd ibias_vco 1k
.ends
.subckt sampler ref tank_p tank_n sample_p sample_n vdd vss
XINV ref gate vdd vss sg13g2_inv_1
.ends
.subckt output_buffer tank_p tank_n ibias clk_cmos vdd vss
R1 tank_p clk_cmos 1k
.ends
