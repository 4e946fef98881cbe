* tank for the node parser
.subckt tank a b bias vss
XM1 a b tail vss sg13_lv_nmos w=1u l=0.13u
XM2 b a tail vss sg13_lv_nmos w=1u
+ l=0.13u
XR1 bias gate vss rppd w=1u l=4u  ; filter
XC1 gate vss cap_cmim w=5u l=5u
.ends tank
