* alsspll analog top level
.subckt alsspll xo en out band0 band1 band2 band3 ss_en helper_en monitor_en preset out_en
+ gate_reset clk100 ref_slow ref_missing in_window above_mid out_of_window keep_on vdd vss

* logic output drivers
Xbuf_b0 band0_d band0 vdd vss sg13g2_buf_1
Xbuf_b1 band1_d band1 vdd vss sg13g2_buf_1
Xbuf_b2 band2_d band2 vdd vss sg13g2_buf_1
Xbuf_b3 band3_d band3 vdd vss sg13g2_buf_1
Xbuf_ss ss_en_d ss_en vdd vss sg13g2_buf_1
Xbuf_he helper_en_d helper_en vdd vss sg13g2_buf_1
Xbuf_me monitor_en_d monitor_en vdd vss sg13g2_buf_1
Xbuf_pr preset_d preset vdd vss sg13g2_buf_1
Xbuf_oe out_en_d out_en vdd vss sg13g2_buf_1
Xbuf_gr gate_reset_d gate_reset vdd vss sg13g2_buf_1

* analog power enable
* The open output gate holds power on its own, so the gate always closes before
* the clock stops.
Xpower power_en en keep_on gate_open vdd vss sg13g2_or3_1

* bias and reference
Xbias power_en preset_d ibias_vco ibias_buffer ibias_ss ibias_helper vmid vb_xo vdd vss bias
Xref xo ref vb_xo vdd vss ref_buffer

* sub-sampling path
Xsampler ref tank_p tank_n sample_p sample_n vdd vss sampler
Xpulser ref div800 ss_en_d pulse pulse_b vdd vss pulser
Xss_pump sample_p sample_n pulse pulse_b ibias_ss vctrl vdd vss ss_pump
Xfilter vctrl preset_d vmid vss loop_filter

* oscillator
Xvco tank_p tank_n vctrl band0_d band1_d band2_d band3_d ibias_vco vdd vss vco
Xcoil tank_p tank_n vss coil

* frequency-locked helper
Xpfd ref fb up dn vdd vss pfd
Xhelper up dn helper_en_d fb ibias_helper vctrl vdd vss helper_pump
Xmonitor vctrl vmid monitor_en_d above_mid out_of_window vdd vss tune_monitor

* output and divider
Xoutbuf tank_p tank_n ibias_buffer clk_cmos vdd vss output_buffer
Xgate clk_cmos out_en_d gate_reset_d out gate_open vdd vss clock_gate
Xdivider clk_cmos power_en div800 div400 fb clk100 vdd vss divider
Xphase ref fb div400 ref_slow ref_missing in_window vdd vss phase_monitor

* supply decoupling, 100 pF
XCd1 vdd vss cap_cmim w=58u l=58u  ; 5 pF each, twenty of them
XCd2 vdd vss cap_cmim w=58u l=58u
XCd3 vdd vss cap_cmim w=58u l=58u
XCd4 vdd vss cap_cmim w=58u l=58u
XCd5 vdd vss cap_cmim w=58u l=58u
XCd6 vdd vss cap_cmim w=58u l=58u
XCd7 vdd vss cap_cmim w=58u l=58u
XCd8 vdd vss cap_cmim w=58u l=58u
XCd9 vdd vss cap_cmim w=58u l=58u
XCd10 vdd vss cap_cmim w=58u l=58u

* Half the decoupling sits behind 3 Ohm, about sqrt(L/C) of the 1 nH package
* against 100 pF, so the supply resonance near 500 MHz is damped.
XRdamp vdd vdd_damped vss rppd w=50u l=0.58u  ; 3.0 Ohm
XCd11 vdd_damped vss cap_cmim w=58u l=58u
XCd12 vdd_damped vss cap_cmim w=58u l=58u
XCd13 vdd_damped vss cap_cmim w=58u l=58u
XCd14 vdd_damped vss cap_cmim w=58u l=58u
XCd15 vdd_damped vss cap_cmim w=58u l=58u
XCd16 vdd_damped vss cap_cmim w=58u l=58u
XCd17 vdd_damped vss cap_cmim w=58u l=58u
XCd18 vdd_damped vss cap_cmim w=58u l=58u
XCd19 vdd_damped vss cap_cmim w=58u l=58u
XCd20 vdd_damped vss cap_cmim w=58u l=58u

* wire loads
XWref ref vss cparasitic c=20f  ; reference to sampler, pulser, pfd and monitor
XWtp tank_p vss cparasitic c=8f  ; coil ends to sampler and buffer
XWtn tank_n vss cparasitic c=8f
XWclk clk_cmos vss cparasitic c=10f  ; buffer to gate and divider
XWfb fb vss cparasitic c=10f
XWd8 div800 vss cparasitic c=10f
.ends alsspll
