* 6.4 GHz output clock gate
.subckt clock_gate clk_cmos out_en reset out open vdd vss

* reset inverter and input gate
* The reset closes the gate through the synchroniser input, exactly as a falling
* out_en does, so a reset at any clock phase ends the output after a whole pulse.
XMRN reset_b reset vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMRP reset_b reset vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMIN1 enable_b out_en enable_n vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; stacked pair, sharp enable_b into the 3.5 um input stage
XMIN2 enable_n reset_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMIP1 enable_b out_en vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMIP2 enable_b reset_b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* held reset
* While the clock is stopped the synchroniser cannot pass the reset, so a reset
* held past two kit delay cells also clears the stored state directly. The delay
* (0.57 ns at fast) outlasts the synchroniser's own close, and the AND releases at once.
Xhold_delay1 hold_delay1 reset vdd vss sg13g2_dlygate4sd3_1
Xhold_delay2 hold_delay2 hold_delay1 vdd vss sg13g2_dlygate4sd3_1
Xhold hold reset hold_delay2 vdd vss sg13g2_and2_1
XMHN hold_b hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMHP hold_b hold vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u

* first synchroniser stage
XMF11 first_x_p enable_b vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=1 ad=1.19p as=1.19p pd=7.68u ps=7.68u ; series pull-up settles within the short bottom of the buffer's low phase at slow
XMF12 first_x clk_cmos first_x_p vdd sg13_lv_pmos w=3.5u l=0.13u ng=1 ad=1.19p as=1.19p pd=7.68u ps=7.68u
XMF13 first_x enable_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; ratioed against the 3.5 um pull-up stack for a mid-rail threshold
XMF14 first_y clk_cmos vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; precharges within the short bottom of the low phase at slow
XMF15 first_y clk_cmos first_y_n vss sg13_lv_nmos w=3.5u l=0.13u ng=1 ad=1.19p as=1.19p pd=7.68u ps=7.68u ; two-high stack, evaluates early in the high phase
XMF16 first_y_n first_x vss vss sg13_lv_nmos w=3.5u l=0.13u ng=1 ad=1.19p as=1.19p pd=7.68u ps=7.68u
XMF17 first_y first_q vdd vdd sg13_lv_pmos w=0.22u l=0.4u ng=1 ad=0.0748p as=0.0748p pd=1.12u ps=1.12u ; weak keeper, settles a half-level store
XMF18 first_q first_y vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMF19 first_q clk_cmos first_q_n vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; kept light so the evaluating node wins
XMF110 first_q_n first_y vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* second synchroniser stage
XMF21 second_x_p first_q vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=1 ad=1.19p as=1.19p pd=7.68u ps=7.68u
XMF22 second_x clk_cmos second_x_p vdd sg13_lv_pmos w=3.5u l=0.13u ng=1 ad=1.19p as=1.19p pd=7.68u ps=7.68u
XMF23 second_x first_q vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMF24 second_y clk_cmos vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMF25 second_y clk_cmos second_y_n vss sg13_lv_nmos w=3.5u l=0.13u ng=1 ad=1.19p as=1.19p pd=7.68u ps=7.68u
XMF26 second_y_n second_x vss vss sg13_lv_nmos w=3.5u l=0.13u ng=1 ad=1.19p as=1.19p pd=7.68u ps=7.68u
XMF27 second_y second_q vdd vdd sg13_lv_pmos w=0.22u l=0.4u ng=1 ad=0.0748p as=0.0748p pd=1.12u ps=1.12u
XMF28 second_q second_y vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; drives the enable half latch
XMF29 second_q clk_cmos second_q_n vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMF210 second_q_n second_y vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; full pull-down of second_q within the high phase at slow

* stored state cleared by the held reset
XMK1 first_q hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMK2 first_y hold_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMK3 second_x hold_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMK4 second_q hold_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMK5 gate_x hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* enable half latch
* gate_x can rise only while the clock is low, so a pulse never starts late.
* It falls five stages after a rising edge, once gate_y has already discharged,
* so a started pulse always completes.
XME1 gate_x_p second_q vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 ad=1.9p as=2.647p pd=11.52u ps=17.12u ; gate_x rises within one low phase at typical and fast
XME2 gate_x clk_cmos gate_x_p vdd sg13_lv_pmos w=10u l=0.13u ng=4 ad=1.9p as=2.647p pd=11.52u ps=17.12u
XME3 gate_x close vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; pulls gate_x down only after gate_y has evaluated

* delayed close
* gate_x falls through two more stages than the synchroniser alone gives, so the
* last pulse has fully discharged gate_y before the enable drops.
XMQ1N close_b second_q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMQ1P close_b second_q vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
XMQ2N close close_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMQ2P close close_b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* clocked NAND
XMG1 gate_y clk_cmos vdd vdd sg13_lv_pmos w=28u l=0.13u ng=14 ad=5.32p as=5.648p pd=33.32u ps=37.65u ; precharge against the 20/20 um stack, 50% duty at typical on the buffer's clock
XMG2 gate_y clk_cmos gate_n vss sg13_lv_nmos w=20u l=0.13u ng=10 ad=3.8p as=4.236p pd=23.8u ps=28.24u ; clock next to gate_y, so only one device discharges it
XMG3 gate_n gate_x vss vss sg13_lv_nmos w=20u l=0.13u ng=10 ad=3.8p as=4.236p pd=23.8u ps=28.24u
XMG4 gate_y drive_1 vdd vdd sg13_lv_pmos w=0.3u l=0.2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; weak keeper against charge sharing

* output driver
XMD1N drive_1 gate_y vss vss sg13_lv_nmos w=14u l=0.13u ng=8 ad=2.66p as=3.089p pd=17.04u ps=21.03u ; fan-out about 1.7, then about 1 into the last stage, so each node settles within a half period
XMD1P drive_1 gate_y vdd vdd sg13_lv_pmos w=28u l=0.13u ng=14 ad=5.32p as=5.648p pd=33.32u ps=37.65u
XMD2N drive_2 drive_1 vss vss sg13_lv_nmos w=24u l=0.13u ng=12 ad=4.56p as=4.942p pd=28.56u ps=32.94u
XMD2P drive_2 drive_1 vdd vdd sg13_lv_pmos w=48u l=0.13u ng=24 ad=9.12p as=9.178p pd=57.12u ps=61.18u
XMD3N out drive_2 vss vss sg13_lv_nmos w=24u l=0.13u ng=12 ad=4.56p as=4.942p pd=28.56u ps=32.94u ; 100 fF load
XMD3P out drive_2 vdd vdd sg13_lv_pmos w=46u l=0.13u ng=24 ad=8.74p as=8.796p pd=55.12u ps=59.01u

* latch state for the power enable
Xopen open gate_x vdd vss sg13g2_buf_1

* wire loads
XW1 clk_cmos vss cparasitic c=3f
XW2 gate_x vss cparasitic c=1f
XW3 gate_y vss cparasitic c=1f
XW4 drive_1 vss cparasitic c=1f
XW5 drive_2 vss cparasitic c=2f
XW6 out vss cparasitic c=5f
XW7 reset_b vss cparasitic c=2f
XW8 reset vss cparasitic c=1f
XW9 open vss cparasitic c=5f
.ends clock_gate
