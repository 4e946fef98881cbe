sampler testbench: held value against reference edge offset
.include $ROOT/ip/sampler.spice
.include $STDCELL
.option method=trap

* set tank and edge offsets
.param cm=0.65 amp=0.4 ftank=6.4g rtank=300
.param tedge=2.5n
.param offset1=10p offset2=-10p

* power the copies and drivers
Vsup0 vdd0 0 {vdd}
Vsup1 vdd1 0 {vdd}
Vdrv vdrv 0 {vdd}
Vhalf half 0 {vdd/2}
Vfull full 0 {vdd}

* drive ref through kit inverters, 3 ns high, 30 ps source edges
Vclk clk 0 PULSE(0 {vdd} 0.5n 30p 30p 1.97n 5n)
Xdrv0 ref0d clk vdrv 0 sg13g2_inv_8
Xdrv1 ref1 clk vdrv 0 sg13g2_inv_8
Xdrv2 ref2 clk vdrv 0 sg13g2_inv_8
Vref0 ref0d ref0 0

* drive the tank sides through the tank resistance, zero crossing at tedge - offset
Vtp0 srcp0 0 SIN({cm} {amp} {ftank} 0 0 {-360*ftank*tedge})
Vtn0 srcn0 0 SIN({cm} {-amp} {ftank} 0 0 {-360*ftank*tedge})
Vtp1 srcp1 0 SIN({cm} {amp} {ftank} 0 0 {-360*ftank*(tedge-offset1)})
Vtn1 srcn1 0 SIN({cm} {-amp} {ftank} 0 0 {-360*ftank*(tedge-offset1)})
Vtp2 srcp2 0 SIN({cm} {amp} {ftank} 0 0 {-360*ftank*(tedge-offset2)})
Vtn2 srcn2 0 SIN({cm} {-amp} {ftank} 0 0 {-360*ftank*(tedge-offset2)})
Rtp0 srcp0 tank_p0 {rtank}
Rtn0 srcn0 tank_n0 {rtank}
Rtp1 srcp1 tank_p1 {rtank}
Rtn1 srcn1 tank_n1 {rtank}
Rtp2 srcp2 tank_p2 {rtank}
Rtn2 srcn2 tank_n2 {rtank}

* load the samplers with the pump input, as the dummies copy it
X0 ref0 tank_p0 tank_n0 sample_p0 sample_n0 vdd0 0 sampler
X1 ref1 tank_p1 tank_n1 sample_p1 sample_n1 vdd1 0 sampler
X2 ref2 tank_p2 tank_n2 sample_p2 sample_n2 vdd1 0 sampler
XLP0 sample_p0 0 cap_cmim w=1.855u l=1.855u
XLN0 sample_n0 0 cap_cmim w=1.855u l=1.855u
XLP1 sample_p1 0 cap_cmim w=1.855u l=1.855u
XLN1 sample_n1 0 cap_cmim w=1.855u l=1.855u
XLP2 sample_p2 0 cap_cmim w=1.855u l=1.855u
XLN2 sample_n2 0 cap_cmim w=1.855u l=1.855u

* start copy 0 from a full-scale held value to show settling
.ic v(sample_p0)=1.05 v(sample_n0)=0.25

.control
* find the first rising reference edge, then place the tank on it
tran 0.5p 3n 0 0.5p
meas tran t_first when v(ref0)=v(half) rise=1
set first = $&t_first
alterparam tedge=$first
reset

* run at 200 steps a tank cycle
tran 0.78p 15.5n 0 0.78p
let vd = v(full)[0]
let held_0 = v(sample_p0)-v(sample_n0)
let held_p = v(sample_p1)-v(sample_n1)
let held_m = v(sample_p2)-v(sample_n2)
let t1 = $first + 2e-9
let t3 = $first + 12e-9
meas tran held1 find held_0 at=$&t1
meas tran held3 find held_0 at=$&t3
meas tran heldp find held_p at=$&t3
meas tran heldm find held_m at=$&t3
let hold_mv_0 = 1000*held3
let hold_mv_p10 = 1000*heldp
let hold_mv_m10 = 1000*heldm
let slope_mv_per_ps = (hold_mv_p10-hold_mv_m10)/20
* fit a sine through the three points for the gain and the zero at lock
let quad = (hold_mv_p10-hold_mv_m10)/(2*sin(2*pi*6.4e9*10e-12))
let held_amp_mv = sqrt(hold_mv_0^2+quad^2)
let lock_slope_mv_per_ps = held_amp_mv*2*pi*6.4e9*1e-12
let aperture_ps = atan(hold_mv_0/quad)/(2*pi*6.4e9*1e-12)
let settle_err_mv = 1000*(held1-held3)
echo hold_mv_0 = $&hold_mv_0
echo hold_mv_p10 = $&hold_mv_p10
echo hold_mv_m10 = $&hold_mv_m10
echo slope_mv_per_ps = $&slope_mv_per_ps
echo aperture_ps = $&aperture_ps
echo held_amp_mv = $&held_amp_mv
echo lock_slope_mv_per_ps = $&lock_slope_mv_per_ps
echo settle_err_mv = $&settle_err_mv

* measure droop over the hold
let ta = $first + 10.3e-9
let tb = $first + 12.9e-9
meas tran hold_a find held_0 at=$&ta
meas tran hold_b find held_0 at=$&tb
let droop_mv = 1000*(hold_b-hold_a)
echo droop_mv = $&droop_mv

* measure gate skew at the switch threshold (0.2 V) and at mid supply
let tr3 = $first + 9.8e-9
meas tran ts_off when v(x0.gate_s)=0.2 rise=1 from=$&tr3
meas tran td_on when v(x0.gate_d)=0.2 fall=1 from=$&tr3
meas tran ts_mid when v(x0.gate_s)=v(half) rise=1 from=$&tr3
meas tran td_mid when v(x0.gate_d)=v(half) fall=1 from=$&tr3
let tf3 = $first + 7.8e-9
meas tran ts_on when v(x0.gate_s)=0.2 fall=1 from=$&tf3
meas tran td_off when v(x0.gate_d)=0.2 rise=1 from=$&tf3
let skew_rise_ps = 1e12*(td_on-ts_off)
let skew_fall_ps = 1e12*(ts_on-td_off)
let skew_mid_ps = 1e12*(td_mid-ts_mid)
echo skew_rise_ps = $&skew_rise_ps
echo skew_fall_ps = $&skew_fall_ps
echo skew_mid_ps = $&skew_mid_ps

* measure ref input charge and supply current
let q1 = $first + 9.8e-9
let q2 = $first + 10.4e-9
meas tran qref integ i(Vref0) from=$&q1 to=$&q2
let c_ref_ff = 1e15*qref/vd
echo c_ref_ff = $&c_ref_ff
let p1 = $first + 5.1e-9
let p2 = $first + 10.1e-9
meas tran isup avg i(Vsup0) from=$&p1 to=$&p2
let i_supply_ua = -1e6*isup
echo i_supply_ua = $&i_supply_ua
.endc
.end
