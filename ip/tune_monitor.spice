* alsspll tune monitor
.subckt tune_monitor vctrl vmid monitor_en above_mid out_of_window vdd vss

* enable
Xen_inv en_b monitor_en vdd vss sg13g2_inv_1
XW1 monitor_en vss cparasitic c=3f
XW2 en_b vss cparasitic c=5f

* input wiring
XW3 vctrl vss cparasitic c=3f
XW4 vmid vss cparasitic c=3f

* threshold divider at a quarter and three quarters of vdd
XMdiv div_top en_b vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; Ron about 1% of a unit, moves a threshold by a few mV
XRd1 div_top ref_high vss rhigh w=1u l=25u ; 37k units, 8 uA
XRd2 ref_high ref_center vss rhigh w=1u l=25u
XRd3 ref_center ref_low vss rhigh w=1u l=25u
XRd4 ref_low vss vss rhigh w=1u l=25u
XW5 ref_high vss cparasitic c=2f
XW6 ref_low vss cparasitic c=2f

* reference current
* The bias resistor is split around a capacitor, so every tail current ramps up and down over
* about 100 ns. Fast edges on the input pairs would kick vctrl and vmid.
XMbs bias_top en_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; Ron negligible against 450k
XRb1 bias_top bias_ramp vss rhigh w=0.5u l=75u ; 225k
XRb2 bias_ramp nbias vss rhigh w=0.5u l=75u ; 225k, 2 uA at typical
XCb bias_ramp vss cap_cmim w=18u l=18u ; 0.5 pF, 110 ns decay
XMb nbias nbias vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit NMOS
XMpc pbias nbias vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; copy for the PMOS tails
XMpd pbias pbias vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit PMOS
XW7 nbias vss cparasitic c=5f
XW8 pbias vss cparasitic c=5f

* vctrl against vmid, symmetric load
* Both input drains sit on diodes, so neither input is driven into triode when vctrl is far
* from vmid. A plain mirror load would leave the vmid device strongly inverted at zero
* current, and its channel charge would kick vmid at every enable edge.
XMm1 mid_a vctrl mid_tail vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; short L keeps the channel charge small, weak inversion at 1 uA
XMm2 mid_b vmid mid_tail vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMm3 mid_a mid_a vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit PMOS diodes
XMm4 mid_b mid_b vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMm5 mid_tail nbias vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2 uA tail
XMm6 mid_c mid_a vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; vctrl current turned down
XMm7 mid_c mid_c vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMm8 mid_out mid_b vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; vmid current sourced, vctrl current sunk
XMm9 mid_out mid_c vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMm10 mid_hys mid_stage vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; switch only
XMm11 mid_out mid_c mid_hys vss sg13_lv_nmos w=0.4u l=1u as=0.136p ad=0.136p ps=1.48u pd=1.48u ; 20% more sink while above, about 9 mV
XMm12 mid_stage mid_out vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small gate, mid_out swings rail to rail
XMm13 mid_stage pbias vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2 uA
XW9 mid_out vss cparasitic c=2f

* vctrl against the upper threshold, NMOS pair
XMh1 high_diode vctrl high_tail vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; vctrl on the diode side, never in triode
XMh2 high_out ref_high high_tail vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches XMh1
XMh3 high_diode high_diode vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit PMOS mirror
XMh4 high_out high_diode vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMh5 high_tail nbias vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2 uA tail
XMh8 high_stage high_out vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; W/L twice XMh4, balanced at 2 uA
XMh9 high_stage nbias vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2 uA

* vctrl against the lower threshold, PMOS pair
XMl1 low_diode vctrl low_tail vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; PMOS pair for inputs near 0.3 V
XMl2 low_out ref_low low_tail vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches XMl1
XMl3 low_diode low_diode vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit NMOS mirror
XMl4 low_out low_diode vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMl5 low_tail pbias vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2 uA tail
XMl8 low_stage low_out vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; W/L twice XMl4
XMl9 low_stage pbias vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2 uA

* clamps while off
* The clamps on the pair outputs pass through 4 um channels, so they give way to the comparator
* currents until these have ramped down. Fast clamp edges couple into the input drains.
XMc1 mid_clamp monitor_en vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMc2 mid_out vss mid_clamp vdd sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weaker than the output branch
XMc3 high_clamp monitor_en vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMc4 high_out vss high_clamp vdd sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMc5 low_clamp en_b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMc6 low_out vdd low_clamp vss sg13_lv_nmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMc7 mid_stage en_b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; minimum size, stages carry no input charge
XMc8 high_stage en_b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMc9 low_stage en_b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMc10 bias_ramp en_b vss vss sg13_lv_nmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; 0.3 uA, empties XCb in about 1 us
XMc11 pbias monitor_en vdd vdd sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak, shuts the PMOS tails fully once nbias is down

* blank the outputs while the currents ramp
XRr monitor_en ready_rc vss rhigh w=0.5u l=150u ; 450k
XCr ready_rc vss cap_cmim w=14u l=14u ; 0.3 pF, live about 100 ns after monitor_en
Xready ready ready_rc vdd vss sg13g2_buf_1
Xlive live ready monitor_en vdd vss sg13g2_and2_1

* output gating
Xabove above_mid mid_stage live vdd vss sg13g2_and2_1
Xhigh_inv high_flag high_stage vdd vss sg13g2_inv_1
Xwindow window_b low_stage high_flag live vdd vss sg13g2_o21ai_1
Xwindow_inv out_of_window window_b vdd vss sg13g2_inv_1
XW10 above_mid vss cparasitic c=5f
XW11 out_of_window vss cparasitic c=5f
.ends tune_monitor
