* pulser
.subckt pulser ref div800 ss_en pulse pulse_b vdd vss

* input wiring
XW1 ref vss cparasitic c=2f
XW2 div800 vss cparasitic c=2f
XW3 ss_en vss cparasitic c=2f

* sampling clock, stopped while disabled
* The flops sample about 0.1 ns after div800 falls and the arm flop sets 0.15 to 0.3 ns after ref rises,
* so a high phase is taken when it starts at least 0.75 ns (fast) to 0.9 ns (slow) after ref rises.
* A later sampling edge would bring that closer, but at slow the select flop already settles only
* 0.16 ns ahead of the rising edge it enables.
Xclock_nand clock_b div800 ss_en vdd vss sg13g2_nand2_1 ; smallest kit NAND, drives one buffer
Xclock_buf clock clock_b vdd vss sg13g2_buf_1 ; smallest kit buffer, two flop clocks
XW4 clock vss cparasitic c=1f

* arm on the rising edge of ref
* Only the edge counts, because at slow ref is low for just 0.9 ns, less than a div800 period, and a
* flop sampling ref itself missed that low phase at some div800 phases.
Xarm arm arm_n ref vdd clear_b vdd vss sg13g2_dfrbp_1 ; kit flop, one clock input on ref
Xclear clear_b select_n ss_en vdd vss sg13g2_and2_1 ; smallest kit AND, drives one reset input
XW7 arm vss cparasitic c=1f
XW8 clear_b vss cparasitic c=1f

* select the next high phase
* Select clears the arm flop, so it stays high for one div800 period only. The clear reaches the arm
* flop at least 0.34 ns after the sampling edge, well past the select flop's hold time, and at least
* 0.39 ns ahead of the next one, which it gets closest to when select resolves late at the threshold.
* The clear is released at least 1.7 ns before the next ref edge.
* Done still blocks the high phase after the selected one, in case the clear comes later still.
Xselect select select_n clock arm ss_en vdd vss sg13g2_dfrbp_1 ; kit flop, drives XN2, XP2 and Xclear
Xdone done done_n clock select ss_en vdd vss sg13g2_dfrbp_1 ; kit flop, drives XN3 and XP3

* gate div800
* Both pulse edges come from div800 alone, through XN1 and XP1, so the width follows the divider.
* XP1 sets the rising delay equal to the falling one through the three-high stack.
XN1 gate_n div800 stack1 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; three in series, 0.14 ns to pulse
XN2 stack1 select stack2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as XN1
XN3 stack2 done_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as XN1
XP1 gate_n div800 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u ; equal edge delays, width within 6 ps
XP2 gate_n select vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; off the pulse edges, minimum
XP3 gate_n done_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; off the pulse edges, minimum

* pulse_b through two inverters
XM1 mid gate_n vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u ; light stage, as inv_1
XM2 mid gate_n vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.381p ad=0.381p ps=2.92u pd=2.92u ; as inv_1
XM3 pulse_b mid vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 13 fF load, 35 to 50 ps edges
XM4 pulse_b mid vdd vdd sg13_lv_pmos w=2.2u l=0.13u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u ; equal rise and fall

* pulse through a pass gate in place of the first inverter
XM5 gate_d vdd gate_n vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; delay of XM1 and XM2, skew under 5 ps
XM6 gate_d vss gate_n vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u ; as XM5
XM7 pulse gate_d vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; as XM3
XM8 pulse gate_d vdd vdd sg13_lv_pmos w=2.2u l=0.13u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u ; as XM4

* lines to the pump
XW5 pulse vss cparasitic c=3f
XW6 pulse_b vss cparasitic c=3f
.ends
