ss_pump block testbench
.include $ROOT/ip/ss_pump.spice
.include $STDCELL
.option method=trap
* held common mode of the real sampler (pump_tracking bench)
.param cm=0.95 vhigh={vdd-0.3}

* pulse and pulse_b through two kit inverters each
.subckt drive pulse pulse_b vdd vss
Vsource raw vss pulse(0 {vdd} 1n 30p 30p 0.595n 5n)
Vinverse raw_b vss pulse({vdd} 0 1n 30p 30p 0.595n 5n)
XA mid raw vdd vss sg13g2_inv_1
XB pulse mid vdd vss sg13g2_inv_1
XC mid_b raw_b vdd vss sg13g2_inv_1
XD pulse_b mid_b vdd vss sg13g2_inv_1
.ends

* one pump with held inputs and vctrl forced
.subckt cell vctrl vdd vss ibias_supply diff=0 level=0.6
Vp sample_p vss {cm+diff/2}
Vn sample_n vss {cm-diff/2}
Ibias ibias_supply ibias 20u
Vc vctrl vss {level}
XD pulse pulse_b vdd vss drive
XP sample_p sample_n pulse pulse_b ibias vctrl vdd vss ss_pump
.ends

* supplies
Vdd vdd 0 {vdd}
Vpump vdd_pump 0 {vdd}
Vbias vdd_bias 0 {vdd}

* mid window, differential sweep
X1 c1 vdd 0 vdd_bias cell diff=-0.1
X2 c2 vdd 0 vdd_bias cell diff=-0.02
X4 c4 vdd 0 vdd_bias cell diff=0.02
X5 c5 vdd 0 vdd_bias cell diff=0.1

* zero input, own supply and AC probe on sample_p
Vp3 sp3 0 {cm} ac 1
Vn3 sn3 0 {cm}
Ib3 vdd_bias ib3 20u
Vc3 c3 0 0.6
XD3 pu3 pub3 vdd 0 drive
XP3 sp3 sn3 pu3 pub3 ib3 c3 vdd_pump 0 ss_pump

* window ends
X6 c6 vdd 0 vdd_bias cell diff=-0.02 level=0.3
X7 c7 vdd 0 vdd_bias cell diff=0.02 level=0.3
X8 c8 vdd 0 vdd_bias cell diff=0 level=0.3
X9 c9 vdd 0 vdd_bias cell diff=-0.02 level={vhigh}
X10 c10 vdd 0 vdd_bias cell diff=0.02 level={vhigh}
X11 c11 vdd 0 vdd_bias cell diff=0 level={vhigh}

* zero input into the 25 pF capacitor
Vp12 sp12 0 {cm}
Vn12 sn12 0 {cm}
Ib12 vdd_bias ib12 20u
XD12 pu12 pub12 vdd 0 drive
XP12 sp12 sn12 pu12 pub12 ib12 c12 vdd 0 ss_pump
XC12 c12 0 cap_cmim w=129u l=129u
.ic v(c12)=0.6

.tran 2.5p 11n


* charge per cycle, second period
.meas tran q1 integ i(v.x1.vc) from=5.5n to=10.5n
.meas tran q2 integ i(v.x2.vc) from=5.5n to=10.5n
.meas tran q3 integ i(vc3) from=5.5n to=10.5n
.meas tran q4 integ i(v.x4.vc) from=5.5n to=10.5n
.meas tran q5 integ i(v.x5.vc) from=5.5n to=10.5n
.meas tran q6 integ i(v.x6.vc) from=5.5n to=10.5n
.meas tran q7 integ i(v.x7.vc) from=5.5n to=10.5n
.meas tran q8 integ i(v.x8.vc) from=5.5n to=10.5n
.meas tran q9 integ i(v.x9.vc) from=5.5n to=10.5n
.meas tran q10 integ i(v.x10.vc) from=5.5n to=10.5n
.meas tran q11 integ i(v.x11.vc) from=5.5n to=10.5n

* current late in the pulse at zero input
.meas tran i3 avg i(vc3) from=6.35n to=6.6n
.meas tran i8 avg i(v.x8.vc) from=6.35n to=6.6n
.meas tran i11 avg i(v.x11.vc) from=6.35n to=6.6n

* capacitor voltage over two periods
.meas tran va find v(c12) at=0.5n
.meas tran vb find v(c12) at=10.5n
.meas tran supply avg i(vpump) from=5.5n to=10.5n

* figures
.meas tran gm_ua_per_v param='(q4-q2)/(0.625n*0.04)*1e6'
.meas tran gm_large_ua_per_v param='(q5-q1)/(0.625n*0.2)*1e6'
.meas tran gm_low_ua_per_v param='(q7-q6)/(0.625n*0.04)*1e6'
.meas tran gm_high_ua_per_v param='(q10-q9)/(0.625n*0.04)*1e6'
.meas tran offset_na param='i3*1e9'
.meas tran offset_low_na param='i8*1e9'
.meas tran offset_high_na param='i11*1e9'
.meas tran offset_mv param='q3/(0.625n*gm_ua_per_v*1e-6)*1e3'
.meas tran charge_zero_fc param='q3*1e15'
.meas tran injection_fc param='(q3-i3*0.625n)*1e15'
.meas tran charge_low_fc param='q8*1e15'
.meas tran charge_high_fc param='q11*1e15'
.meas tran charge_cap_fc param='(vb-va)*25p/2*1e15'
.meas tran supply_ua param='-supply*1e6'
.meas tran power_uw param='-supply*vdd*1e6'

.control
run
* input load at the tank frequency, which the sampler's dummies copy
ac lin 1 6.4g 6.4g
let cin_ff = -imag(i(vp3))/(2*pi*6.4e9)*1e15
let gin_us = -real(i(vp3))*1e6
echo "cin_ff = $&cin_ff"
echo "gin_us = $&gin_us"
.endc
.end
