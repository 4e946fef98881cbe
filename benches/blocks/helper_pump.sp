helper_pump block testbench
.include $ROOT/ip/helper_pump.spice
.include $STDCELL
.option method=trap
.param vhigh={vdd-0.3}

* logic input through two kit inverters, level or one pulse
.subckt drive out vdd vss low=0 high=0 delay=1n width=1n
Vsource raw vss pulse({low} {high} {delay} 30p 30p {width-30p} 100n)
XA mid raw vdd vss sg13g2_inv_1
XB out mid vdd vss sg13g2_inv_1
.ends

* enable through a kit buffer
.subckt enable out vdd vss level=0
Vsource raw vss {level}
XA out raw vdd vss sg13g2_buf_1
.ends

* stand-in for the bias block output mirror
.subckt bias_out ibias vdd vss
Iref ref vss 20u
XMR ref ref vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=0.68u ps=9.36u
XMO ibias ref vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=0.68u ps=9.36u
.ends

* one pump with up or dn held, vctrl forced
.subckt static_cell vdd vss up_level=0 dn_level=0 level=0.6
Vc vctrl vss {level}
XU up vdd vss drive low={up_level} high={up_level}
XD dn vdd vss drive low={dn_level} high={dn_level}
XE en vdd vss enable level={vdd}
XF fb vdd vss sg13g2_tielo
XB ibias vdd vss bias_out
XP up dn en fb ibias vctrl vdd vss helper_pump
.ends

* one pump disabled while the pfd keeps running, vctrl forced
.subckt off_cell vdd_drive vdd_bias vdd vss level=0.6
Vc vctrl vss {level}
Vup up_raw vss pulse(0 {vdd} 1n 30p 30p 0.4n 5n)
Vdn dn_raw vss pulse(0 {vdd} 1.05n 30p 30p 0.4n 5n)
XU1 up_mid up_raw vdd_drive vss sg13g2_inv_1
XU2 up up_mid vdd_drive vss sg13g2_inv_1
XD1 dn_mid dn_raw vdd_drive vss sg13g2_inv_1
XD2 dn dn_mid vdd_drive vss sg13g2_inv_1
XE en vdd_drive vss enable level=0
XF fb vdd_drive vss sg13g2_tielo
XB ibias vdd_bias vss bias_out
XP up dn en fb ibias vctrl vdd vss helper_pump
.ends

* supplies
Vdd vdd 0 {vdd}
Vpump_on vdd_on 0 {vdd}
Vpump_off vdd_off 0 {vdd}
Vbias_on vdd_bias_on 0 {vdd}
Vbias_off vdd_bias_off 0 {vdd}

* static currents at the window ends and middle
X1 vdd 0 static_cell up_level={vdd} level=0.3
X2 vdd 0 static_cell dn_level={vdd} level=0.3
X3 vdd 0 static_cell up_level={vdd} level=0.6
X4 vdd 0 static_cell dn_level={vdd} level=0.6
X5 vdd 0 static_cell up_level={vdd} level={vhigh}
X6 vdd 0 static_cell dn_level={vdd} level={vhigh}

* pulses into a forced vctrl: up 1 ns, dn 1 ns, up 100 ps, dn 100 ps
Vc7 c7 0 0.6
XU7 up7 vdd 0 drive high={vdd} delay=2n width=1n
XV7 up7b vdd 0 drive high={vdd} delay=8n width=100p
XD7 dn7 vdd 0 drive high={vdd} delay=5n width=1n
XW7 dn7b vdd 0 drive high={vdd} delay=11n width=100p
XO7 up_or7 up7 up7b vdd 0 sg13g2_or2_1
XN7 dn_or7 dn7 dn7b vdd 0 sg13g2_or2_1
XE7 en7 vdd 0 enable level={vdd}
XF7 fb7 vdd 0 sg13g2_tielo
XB7 ib7 vdd 0 bias_out
XP7 up_or7 dn_or7 en7 fb7 ib7 c7 vdd 0 helper_pump

* same pulses into the 25 pF filter capacitor
XU8 up8 vdd 0 drive high={vdd} delay=2n width=1n
XV8 up8b vdd 0 drive high={vdd} delay=8n width=100p
XD8 dn8 vdd 0 drive high={vdd} delay=5n width=1n
XW8 dn8b vdd 0 drive high={vdd} delay=11n width=100p
XO8 up_or8 up8 up8b vdd 0 sg13g2_or2_1
XN8 dn_or8 dn8 dn8b vdd 0 sg13g2_or2_1
XE8 en8 vdd 0 enable level={vdd}
XF8 fb8 vdd 0 sg13g2_tielo
XB8 ib8 vdd 0 bias_out
XP8 up_or8 dn_or8 en8 fb8 ib8 c8 vdd 0 helper_pump
XC8 c8 0 cap_cmim w=129u l=129u
.ic v(c8)=0.6

* idle on, own supplies
Vc9 c9 0 0.6
XU9 up9 vdd 0 drive
XD9 dn9 vdd 0 drive
XE9 en9 vdd 0 enable level={vdd}
XF9 fb9 vdd 0 sg13g2_tielo
XB9 ib9 vdd_bias_on 0 bias_out
XP9 up9 dn9 en9 fb9 ib9 c9 vdd_on 0 helper_pump

* disabled, own supplies, and leakage at 0.3 V, the window top and 0.9 V
X10 vdd vdd_bias_off vdd_off 0 off_cell level=0.6
X11 vdd vdd vdd 0 off_cell level=0.3
X12 vdd vdd vdd 0 off_cell level={vhigh}
X13 vdd vdd vdd 0 off_cell level=0.9

.tran 2p 14n

* static currents late in the run
.meas tran up_low avg i(v.x1.vc) from=10n to=14n
.meas tran dn_low avg i(v.x2.vc) from=10n to=14n
.meas tran up_mid avg i(v.x3.vc) from=10n to=14n
.meas tran dn_mid avg i(v.x4.vc) from=10n to=14n
.meas tran up_high avg i(v.x5.vc) from=10n to=14n
.meas tran dn_high avg i(v.x6.vc) from=10n to=14n

* pulse widths at the pump inputs
.meas tran width_up_long trig v(up_or7) val={vdd/2} rise=1 targ v(up_or7) val={vdd/2} fall=1
.meas tran width_dn_long trig v(dn_or7) val={vdd/2} rise=1 targ v(dn_or7) val={vdd/2} fall=1
.meas tran width_up_short trig v(up_or7) val={vdd/2} rise=2 targ v(up_or7) val={vdd/2} fall=2
.meas tran width_dn_short trig v(dn_or7) val={vdd/2} rise=2 targ v(dn_or7) val={vdd/2} fall=2

* charge of each pulse into the forced vctrl
.meas tran q_up_long integ i(vc7) from=1.5n to=4.5n
.meas tran q_dn_long integ i(vc7) from=4.5n to=7.5n
.meas tran q_up_short integ i(vc7) from=7.5n to=10.5n
.meas tran q_dn_short integ i(vc7) from=10.5n to=13.5n
.meas tran i_idle avg i(vc7) from=0.5n to=1.5n

* capacitor voltage between pulses
.meas tran v_start find v(c8) at=1.5n
.meas tran v_up_long find v(c8) at=4.5n
.meas tran v_dn_long find v(c8) at=7.5n
.meas tran v_up_short find v(c8) at=10.5n
.meas tran v_dn_short find v(c8) at=13.5n

* supply and bias currents
.meas tran supply_on avg i(vpump_on) from=4n to=14n
.meas tran supply_off avg i(vpump_off) from=4n to=14n
.meas tran bias_on avg i(vbias_on) from=4n to=14n
.meas tran bias_off avg i(vbias_off) from=4n to=14n

* leakage into vctrl while disabled
.meas tran leak_low avg i(v.x11.vc) from=4n to=14n
.meas tran leak_mid avg i(v.x10.vc) from=4n to=14n
.meas tran leak_high avg i(v.x12.vc) from=4n to=14n
.meas tran leak_0v9 avg i(v.x13.vc) from=4n to=14n

* figures, currents positive into vctrl for up and out of it for dn
.meas tran i_up_low_ua param='up_low*1e6'
.meas tran i_dn_low_ua param='-dn_low*1e6'
.meas tran i_up_mid_ua param='up_mid*1e6'
.meas tran i_dn_mid_ua param='-dn_mid*1e6'
.meas tran i_up_high_ua param='up_high*1e6'
.meas tran i_dn_high_ua param='-dn_high*1e6'
.meas tran mismatch_low_pct param='200*(i_up_low_ua-i_dn_low_ua)/(i_up_low_ua+i_dn_low_ua)'
.meas tran mismatch_mid_pct param='200*(i_up_mid_ua-i_dn_mid_ua)/(i_up_mid_ua+i_dn_mid_ua)'
.meas tran mismatch_high_pct param='200*(i_up_high_ua-i_dn_high_ua)/(i_up_high_ua+i_dn_high_ua)'
.meas tran mismatch_pct param='max(abs(mismatch_low_pct),max(abs(mismatch_mid_pct),abs(mismatch_high_pct)))'
.meas tran charge_up_long_fc param='(q_up_long-i_idle*3n)*1e15'
.meas tran charge_dn_long_fc param='-(q_dn_long-i_idle*3n)*1e15'
.meas tran charge_up_short_fc param='(q_up_short-i_idle*3n)*1e15'
.meas tran charge_dn_short_fc param='-(q_dn_short-i_idle*3n)*1e15'
.meas tran charge_error_up_long_fc param='charge_up_long_fc-i_up_mid_ua*width_up_long*1e9'
.meas tran charge_error_dn_long_fc param='charge_dn_long_fc-i_dn_mid_ua*width_dn_long*1e9'
.meas tran charge_error_up_short_fc param='charge_up_short_fc-i_up_mid_ua*width_up_short*1e9'
.meas tran charge_error_dn_short_fc param='charge_dn_short_fc-i_dn_mid_ua*width_dn_short*1e9'
.meas tran ideal_up_short_fc param='i_up_mid_ua*width_up_short*1e9'
.meas tran ideal_dn_short_fc param='i_dn_mid_ua*width_dn_short*1e9'
.meas tran delivered_up_short_pct param='100*charge_up_short_fc/ideal_up_short_fc'
.meas tran delivered_dn_short_pct param='100*charge_dn_short_fc/ideal_dn_short_fc'
.meas tran charge_error_short_pct param='100*max(abs(charge_error_up_short_fc)/(i_up_mid_ua*width_up_short*1e9),abs(charge_error_dn_short_fc)/(i_dn_mid_ua*width_dn_short*1e9))'
.meas tran cap_up_long_fc param='(v_up_long-v_start)*25p*1e15'
.meas tran cap_dn_long_fc param='(v_up_long-v_dn_long)*25p*1e15'
.meas tran cap_up_short_fc param='(v_up_short-v_dn_long)*25p*1e15'
.meas tran cap_dn_short_fc param='(v_up_short-v_dn_short)*25p*1e15'
.meas tran idle_na param='i_idle*1e9'
.meas tran supply_on_ua param='-supply_on*1e6'
.meas tran supply_off_na param='-supply_off*1e9'
.meas tran bias_on_ua param='-bias_on*1e6'
.meas tran bias_off_na param='-bias_off*1e9'
.meas tran leak_low_pa param='leak_low*1e12'
.meas tran leak_mid_pa param='leak_mid*1e12'
.meas tran leak_high_pa param='leak_high*1e12'
.meas tran leak_0v9_pa param='leak_0v9*1e12'
.meas tran leak_worst_pa param='max(max(abs(leak_low_pa),abs(leak_mid_pa)),max(abs(leak_high_pa),abs(leak_0v9_pa)))'
.end
