* 6.4 GHz output clock gate
.subckt clock_gate clk_cmos out_en reset out vdd vss

* input and reset inverters
XMIN enable_b out_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; one small load on the logic buffer
XMIP enable_b out_en vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
XMRN reset_b reset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMRP reset_b reset vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u

* first synchroniser stage
XMF11 first_x_p enable_b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; series pull-up settles within the low phase
XMF12 first_x clk_cmos first_x_p vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMF13 first_x enable_b vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
XMF14 first_y clk_cmos vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMF15 first_y clk_cmos first_y_n vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; two-high stack, evaluates early in the high phase
XMF16 first_y_n first_x vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMF17 first_y first_q vdd vdd sg13_lv_pmos w=0.22u l=0.4u ng=1 ad=0.0748p as=0.0748p pd=1.12u ps=1.12u ; weak keeper, settles a half-level store
XMF18 first_q first_y vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMF19 first_q clk_cmos first_q_n vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; kept light so the evaluating node wins
XMF110 first_q_n first_y vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* second synchroniser stage
XMF21 second_x_p first_q vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMF22 second_x clk_cmos second_x_p vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMF23 second_x first_q vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
XMF24 second_y clk_cmos vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMF25 second_y clk_cmos second_y_n vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMF26 second_y_n second_x vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMF27 second_y second_q vdd vdd sg13_lv_pmos w=0.22u l=0.4u ng=1 ad=0.0748p as=0.0748p pd=1.12u ps=1.12u
XMF28 second_q second_y vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; drives the enable half latch
XMF29 second_q clk_cmos second_q_n vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMF210 second_q_n second_y vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; full pull-down of second_q within the high phase at slow

* reset
XMK1 first_q reset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMK2 first_y reset_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMK3 second_x reset_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMK4 second_q reset_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMK5 gate_x reset vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; wins against the half latch while second_q settles

* enable half latch
* gate_x can rise only while the clock is low, so a pulse never starts late.
* It falls three stages after a rising edge, once gate_y has already discharged,
* so a started pulse always completes.
XME1 gate_x_p second_q vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; gate_x rises within the low phase at slow
XME2 gate_x clk_cmos gate_x_p vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XME3 gate_x second_q vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; pulls gate_x down only after gate_y has evaluated

* clocked NAND
XMG1 gate_y clk_cmos vdd vdd sg13_lv_pmos w=9.2u l=0.13u ng=6 ad=1.748p as=2.208p pd=11.48u ps=15.15u ; precharge sized against the stack for 50% duty
XMG2 gate_y clk_cmos gate_n vss sg13_lv_nmos w=7u l=0.13u ng=4 ad=1.33p as=1.855p pd=8.52u ps=12.62u ; clock next to gate_y, so only one device discharges it
XMG3 gate_n gate_x vss vss sg13_lv_nmos w=7u l=0.13u ng=4 ad=1.33p as=1.855p pd=8.52u ps=12.62u
XMG4 gate_y drive_1 vdd vdd sg13_lv_pmos w=0.3u l=0.2u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; weak keeper against charge sharing

* output driver
XMD1N drive_1 gate_y vss vss sg13_lv_nmos w=5.5u l=0.13u ng=4 ad=1.045p as=1.458p pd=7.02u ps=10.37u ; fan-out about 1.7 a stage, P to N trimmed for duty
XMD1P drive_1 gate_y vdd vdd sg13_lv_pmos w=11u l=0.13u ng=6 ad=2.09p as=2.64p pd=13.28u ps=17.55u
XMD2N drive_2 drive_1 vss vss sg13_lv_nmos w=10u l=0.13u ng=6 ad=1.9p as=2.4p pd=12.28u ps=16.21u
XMD2P drive_2 drive_1 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10 ad=3.8p as=4.4p pd=23.8u ps=28.4u
XMD3N out drive_2 vss vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u ; 100 fF load
XMD3P out drive_2 vdd vdd sg13_lv_pmos w=34u l=0.13u ng=18 ad=6.46p as=7.027p pd=40.84u ps=45.22u

* wire loads
XW1 clk_cmos vss cparasitic c=3f
XW2 gate_x vss cparasitic c=1f
XW3 gate_y vss cparasitic c=1f
XW4 drive_1 vss cparasitic c=1f
XW5 drive_2 vss cparasitic c=2f
XW6 out vss cparasitic c=5f
XW7 reset_b vss cparasitic c=2f
XW8 reset vss cparasitic c=1f
.ends clock_gate
