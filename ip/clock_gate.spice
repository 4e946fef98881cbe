* Glitch-free 6.4 GHz output clock gate
.subckt clock_gate clk_cmos out_en reset out vdd vss

* clock phases for the synchroniser and latch
XMC1N clock_b clk_cmos vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; about 9 fF on clk_cmos
XMC1P clock_b clk_cmos vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
XMC2N clock clock_b vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2 ad=0.665p as=1.19p pd=4.26u ps=8.36u ; fan-out 1.4, full swing at typical
XMC2P clock clock_b vdd vdd sg13_lv_pmos w=7u l=0.13u ng=4 ad=1.33p as=1.855p pd=8.52u ps=12.62u

* input and reset inverters
XMI1N enable_b out_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; one small load on the logic buffer
XMI1P enable_b out_en vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
XMR1N reset_b reset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMR1P reset_b reset vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* first synchroniser flip-flop, TSPC on the rising edge
XMF1P1 first_x_p enable_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum, a full cycle to settle
XMF1P2 first_x clock first_x_p vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMF1N1 first_x enable_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMF1P3 first_y clock vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMF1N2 first_y clock first_y_n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMF1N3 first_y_n first_x vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMF1P4 first_q first_y vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMF1N4 first_q clock first_q_n vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMF1N5 first_q_n first_y vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* second synchroniser flip-flop, TSPC on the rising edge
XMF2P1 second_x_p first_q vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMF2P2 second_x clock second_x_p vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMF2N1 second_x first_q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMF2P3 second_y clock vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMF2N2 second_y clock second_y_n vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMF2N3 second_y_n second_x vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMF2P4 second_qb second_y vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; drives the latch input
XMF2N4 second_qb clock second_qb_n vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMF2N5 second_qb_n second_y vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* Reset forces each dynamic node to the state that a low out_en leaves,
* so asserting it with the gate already closed moves nothing.
XMK1 first_y reset_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMK2 first_q reset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMK3 second_x reset_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMK4 second_qb reset_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMK5 enable reset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* enable latch, clocked inverter open while the clock is low
XML1 latch_p clock vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; enable settles within the low phase
XML2 enable second_qb latch_p vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XML3 enable second_qb latch_n vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XML4 latch_n clock_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; clock_b leads, so enable falls with the clock

* gate
XMG1 gated_b clock gated_n vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u ; clock next to the output
XMG2 gated_n enable vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
XMG3 gated_b clock vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2 ad=0.855p as=1.53p pd=5.26u ps=10.36u ; wide for output duty at typical
XMG4 gated_b enable vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; only switches while the clock is low

* output driver
XMD1N drive_1 gated_b vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; fan-out about 1.5 a stage
XMD1P drive_1 gated_b vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u
XMD2N drive_2 drive_1 vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2 ad=0.665p as=1.19p pd=4.26u ps=8.36u
XMD2P drive_2 drive_1 vdd vdd sg13_lv_pmos w=7u l=0.13u ng=4 ad=1.33p as=1.855p pd=8.52u ps=12.62u
XMD3N drive_3 drive_2 vss vss sg13_lv_nmos w=5.5u l=0.13u ng=4 ad=1.045p as=1.458p pd=7.02u ps=10.37u ; ratio trims the output duty
XMD3P drive_3 drive_2 vdd vdd sg13_lv_pmos w=11u l=0.13u ng=6 ad=2.09p as=2.64p pd=13.28u ps=17.55u
XMD4N drive_4 drive_3 vss vss sg13_lv_nmos w=10u l=0.13u ng=6 ad=1.9p as=2.4p pd=12.28u ps=16.21u ; ratio trims the output duty
XMD4P drive_4 drive_3 vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10 ad=3.8p as=4.4p pd=23.8u ps=28.4u
XMD5N out drive_4 vss vss sg13_lv_nmos w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u ; 100 fF load
XMD5P out drive_4 vdd vdd sg13_lv_pmos w=30u l=0.13u ng=16 ad=5.7p as=6.263p pd=36.08u ps=40.43u

* wire loads
XW1 clk_cmos vss cparasitic c=2f
XW2 clock_b vss cparasitic c=1f
XW3 clock vss cparasitic c=2f
XW4 enable vss cparasitic c=1f
XW5 gated_b vss cparasitic c=1f
XW6 drive_1 vss cparasitic c=1f
XW7 drive_2 vss cparasitic c=1f
XW8 drive_3 vss cparasitic c=1f
XW9 drive_4 vss cparasitic c=2f
XW10 out vss cparasitic c=5f
XW11 reset_b vss cparasitic c=2f
.ends clock_gate
