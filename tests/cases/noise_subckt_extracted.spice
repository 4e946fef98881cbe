* extracted cell for the node parser: a floating net tied to ground inside the cell
.subckt tank a b bias vss
XM1 a b tail vss sg13_lv_nmos w=1u l=0.13u
XM2 b a tail vss sg13_lv_nmos w=1u l=0.13u
Rfloat0 spare 0 1e15
C0 gate 0 1f
XR1 bias gate vss rppd w=1u l=4u
.ends tank
