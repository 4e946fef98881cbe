ss_pump tracked tank input testbench
.include $ROOT/ip/ss_pump.spice
.include $STDCELL
.option method=trap
* held common mode of the real sampler, peaks at 1.2 V
.param cm=0.95 amplitude=0.25 ftank=6.4g hold=3.125n period=5n start=1n

* tank sine that freezes for the hold
* Hold starts at start + k period and lasts 20 tank cycles, so the track phase
* resumes without a step. The held differential is 2 amplitude sin(angle).
.subckt tank_hold sample_p sample_n vss angle=0
Bp tank_p vss v = {cm} + {amplitude}*sin(6.283185307*{ftank}*((time-{start}) - ((time-{start}) - {period}*floor((time-{start})/{period}) < {hold} ? (time-{start}) - {period}*floor((time-{start})/{period}) : 0)) + {angle})
Bn tank_n vss v = {cm} - {amplitude}*sin(6.283185307*{ftank}*((time-{start}) - ((time-{start}) - {period}*floor((time-{start})/{period}) < {hold} ? (time-{start}) - {period}*floor((time-{start})/{period}) : 0)) + {angle})
Rp tank_p sample_p 1k
Rn tank_n sample_n 1k
XCP sample_p vss cap_cmim w=1.775u l=1.775u
XCN sample_n vss cap_cmim w=1.775u l=1.775u
.ends

* pulse and pulse_b through two kit inverters each
.subckt drive pulse pulse_b vdd vss delay=0.3n
Vsource raw vss pulse(0 {vdd} {start+delay-15p} 30p 30p 0.595n {period})
Vinverse raw_b vss pulse({vdd} 0 {start+delay-15p} 30p 30p 0.595n {period})
XA mid raw vdd vss sg13g2_inv_1
XB pulse mid vdd vss sg13g2_inv_1
XC mid_b raw_b vdd vss sg13g2_inv_1
XD pulse_b mid_b vdd vss sg13g2_inv_1
.ends

* one pump on a held tank sample, vctrl forced
.subckt cell vctrl vdd vss ibias_supply angle=0 delay=0.3n level=0.6
XT sample_p sample_n vss tank_hold angle={angle}
Ibias ibias_supply ibias 20u
Vc vctrl vss {level}
XD pulse pulse_b vdd vss drive delay={delay}
XP sample_p sample_n pulse pulse_b ibias vctrl vdd vss ss_pump
.ends

* supplies
Vdd vdd 0 {vdd}
Vbias vdd_bias 0 {vdd}

* held differential -12.5, 0, +12.5 mV, pulse 0.3 ns after the hold starts
X1 c1 vdd 0 vdd_bias cell angle=-0.025 delay=0.3n
X2 c2 vdd 0 vdd_bias cell angle=0 delay=0.3n
X3 c3 vdd 0 vdd_bias cell angle=0.025 delay=0.3n

* the same, pulse 1.25 ns after the hold starts
X4 c4 vdd 0 vdd_bias cell angle=-0.025 delay=1.25n
X5 c5 vdd 0 vdd_bias cell angle=0 delay=1.25n
X6 c6 vdd 0 vdd_bias cell angle=0.025 delay=1.25n

* output always on vctrl, held +12.5 mV, for the settling waveform
XT7 sp7 sn7 0 tank_hold angle=0.025
Ib7 vdd_bias ib7 20u
Vc7 c7 0 0.6
XP7 sp7 sn7 vdd 0 ib7 c7 vdd 0 ss_pump

.tran 1.5p 16.5n

* charge of the third pulse
.meas tran q1 integ i(v.x1.vc) from=11n to=16n
.meas tran q2 integ i(v.x2.vc) from=11n to=16n
.meas tran q3 integ i(v.x3.vc) from=11n to=16n
.meas tran q4 integ i(v.x4.vc) from=11n to=16n
.meas tran q5 integ i(v.x5.vc) from=11n to=16n
.meas tran q6 integ i(v.x6.vc) from=11n to=16n

* held differentials
.meas tran held_low find par('v(x1.sample_p)-v(x1.sample_n)') at=12n
.meas tran held_zero find par('v(x2.sample_p)-v(x2.sample_n)') at=12n
.meas tran held_high find par('v(x3.sample_p)-v(x3.sample_n)') at=12n

* output current after the hold starts at 11 ns
.meas tran i_0p3 find i(vc7) at=11.3n
.meas tran i_0p6 find i(vc7) at=11.6n
.meas tran i_1p0 find i(vc7) at=12.0n
.meas tran i_1p25 find i(vc7) at=12.25n
.meas tran i_2p0 find i(vc7) at=13.0n
.meas tran i_3p0 find i(vc7) at=14.0n

* figures
.meas tran gm_early_ua_per_v param='(q3-q1)/(0.625n*(held_high-held_low))*1e6'
.meas tran gm_late_ua_per_v param='(q6-q4)/(0.625n*(held_high-held_low))*1e6'
.meas tran offset_early_na param='q2/0.625n*1e9'
.meas tran offset_late_na param='q5/0.625n*1e9'
.meas tran offset_early_mv param='q2/(0.625n*gm_early_ua_per_v*1e-6)*1e3'
.meas tran offset_late_mv param='q5/(0.625n*gm_late_ua_per_v*1e-6)*1e3'
.meas tran charge_zero_early_fc param='q2*1e15'
.meas tran charge_zero_late_fc param='q5*1e15'
.meas tran settle_0p3_pct param='(i_0p3/i_3p0-1)*100'
.meas tran settle_0p6_pct param='(i_0p6/i_3p0-1)*100'
.meas tran settle_1p0_pct param='(i_1p0/i_3p0-1)*100'
.meas tran settle_1p25_pct param='(i_1p25/i_3p0-1)*100'
.meas tran settle_2p0_pct param='(i_2p0/i_3p0-1)*100'
.end
