* pfd
.subckt pfd ref fb up dn vdd vss

* input wiring
XW1 ref vss cparasitic c=2f
XW2 fb vss cparasitic c=2f

* tie D high
Xtie high vdd vss sg13g2_tiehi

* up on ref, dn on fb
Xup up up_n ref high reset_b vdd vss sg13g2_dfrbp_1
Xdn dn dn_n fb high reset_b vdd vss sg13g2_dfrbp_1

* reset both once both are high
Xand both up dn vdd vss sg13g2_and2_1
XW3 both vss cparasitic c=1f

* The flip-flops reset through different internal paths with the clock high or low, so the
* first Q to fall can release the reset before the other has finished. Two extra inverters
* hold the reset about 100 ps past the later Q at the fast corner.
Xdelay1 delay1 both vdd vss sg13g2_inv_1  ; first of two extra stages
Xdelay2 delay2 delay1 vdd vss sg13g2_inv_1  ; second extra stage
Xdelay3 reset_b delay2 vdd vss sg13g2_inv_1  ; active-low reset into 12 gates
XW4 reset_b vss cparasitic c=2f

* lines to the pump
XW5 up vss cparasitic c=3f
XW6 dn vss cparasitic c=3f
.ends
