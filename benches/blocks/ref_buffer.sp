ref_buffer testbench
.include $ROOT/ip/ref_buffer.spice
.include $ROOT/ip/bias.spice
.include $STDCELL
.option method=trap
.param dv=0.03

* block supplies, stepped by dv after 20 ns
Vdda vdda 0 pwl(0 {vdd} 20n {vdd} 21n {vdd+dv})
Vddb vddb 0 pwl(0 {vdd} 20n {vdd} 21n {vdd+dv})

* bias supplies, stepped with the blocks but metered apart
Vbiasa vbiasa 0 pwl(0 {vdd} 20n {vdd} 21n {vdd+dv})
Vbiasb vbiasb 0 pwl(0 {vdd} 20n {vdd} 21n {vdd+dv})

* load supply
Vddl vddl 0 {vdd}

* crystal through 50 Ohm, 0.6 and 1.2 V peak to peak
Vxa sxa 0 sin(0 0.3 200meg)
Rxa sxa xoa 50
Vxb sxb 0 sin(0 0.6 200meg)
Rxb sxb xob 50

* a bias block for each buffer, as on the chip, since each buffer's input
* resistor carries its crystal onto vb_xo
Ven en 0 {vdd}
Xbias_a en 0 ia1 ia2 ia3 ia4 vmida vba vbiasa 0 bias
Xbias_b en 0 ib1 ib2 ib3 ib4 vmidb vbb vbiasb 0 bias
XMa1 ia1 ia1 0 0 sg13_lv_nmos w=2u l=1u
XMa2 ia2 ia2 0 0 sg13_lv_nmos w=2u l=1u
XMa3 ia3 ia3 0 0 sg13_lv_nmos w=2u l=1u
XMa4 ia4 ia4 0 0 sg13_lv_nmos w=2u l=1u
XMb1 ib1 ib1 0 0 sg13_lv_nmos w=2u l=1u
XMb2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=1u
XMb3 ib3 ib3 0 0 sg13_lv_nmos w=2u l=1u
XMb4 ib4 ib4 0 0 sg13_lv_nmos w=2u l=1u

* blocks under test
XA xoa refa vba vdda 0 ref_buffer
XB xob refb vbb vddb 0 ref_buffer

* sampler and three gate loads
XLA refa 0 cparasitic c=40f
XLA1 la1 refa vddl 0 sg13g2_inv_1
XLA2 la2 refa vddl 0 sg13g2_inv_1
XLA3 la3 refa vddl 0 sg13g2_inv_1
XLB refb 0 cparasitic c=40f
XLB1 lb1 refb vddl 0 sg13g2_inv_1
XLB2 lb2 refb vddl 0 sg13g2_inv_1
XLB3 lb3 refb vddl 0 sg13g2_inv_1

* Limit the step to 5 ps because a 25 ps limit reads the ref edge up to 10 ps slow.
.tran 5p 35n 0 5p

* The falls are looked for from 16 ns, after the rise near 15 ns, because at slow
* the fall of the cycle before reaches past 14.5 ns.

* 0p6 V peak to peak
.meas tran cross_0p6 when v(xoa)=0 rise=1 td=14.5n
.meas tran rise_0p6 when v(refa)={vdd/2} rise=1 td=14.5n
.meas tran fall_0p6 when v(refa)={vdd/2} fall=1 td=16n
.meas tran rise_late_0p6 when v(refa)={vdd/2} rise=1 td=29.5n
.meas tran cross_late_0p6 when v(xoa)=0 rise=1 td=29.5n
.meas tran ref_high_ns_0p6 param='(fall_0p6-rise_0p6)*1e9'
.meas tran next_rise_0p6 when v(refa)={vdd/2} rise=2 td=14.5n
.meas tran ref_low_ns_0p6 param='(next_rise_0p6-fall_0p6)*1e9'
.meas tran delay_ps_0p6 param='(rise_0p6-cross_0p6)*1e12'
.meas tran delay_vdd_fs_per_mv_0p6 param='((rise_late_0p6-cross_late_0p6)-(rise_0p6-cross_0p6))*1e15/(dv*1e3)'
.meas tran rt_0p6 trig v(refa) val={0.1*vdd} rise=1 td=14.5n targ v(refa) val={0.9*vdd} rise=1 td=14.5n
.meas tran ref_rise_ps_0p6 param='rt_0p6*1e12'
.meas tran ft_0p6 trig v(refa) val={0.9*vdd} fall=1 td=16n targ v(refa) val={0.1*vdd} fall=1 td=16n
.meas tran ref_fall_ps_0p6 param='ft_0p6*1e12'
.meas tran idd_0p6 avg i(Vdda) from=5n to=20n
.meas tran idd_ua_0p6 param='-idd_0p6*1e6'
.meas tran power_uw_0p6 param='-idd_0p6*vdd*1e6'
.meas tran vb_xo_0p6 avg v(vba) from=5n to=20n

* 1p2 V peak to peak
.meas tran cross_1p2 when v(xob)=0 rise=1 td=14.5n
.meas tran rise_1p2 when v(refb)={vdd/2} rise=1 td=14.5n
.meas tran fall_1p2 when v(refb)={vdd/2} fall=1 td=16n
.meas tran rise_late_1p2 when v(refb)={vdd/2} rise=1 td=29.5n
.meas tran cross_late_1p2 when v(xob)=0 rise=1 td=29.5n
.meas tran ref_high_ns_1p2 param='(fall_1p2-rise_1p2)*1e9'
.meas tran next_rise_1p2 when v(refb)={vdd/2} rise=2 td=14.5n
.meas tran ref_low_ns_1p2 param='(next_rise_1p2-fall_1p2)*1e9'
.meas tran delay_ps_1p2 param='(rise_1p2-cross_1p2)*1e12'
.meas tran delay_vdd_fs_per_mv_1p2 param='((rise_late_1p2-cross_late_1p2)-(rise_1p2-cross_1p2))*1e15/(dv*1e3)'
.meas tran rt_1p2 trig v(refb) val={0.1*vdd} rise=1 td=14.5n targ v(refb) val={0.9*vdd} rise=1 td=14.5n
.meas tran ref_rise_ps_1p2 param='rt_1p2*1e12'
.meas tran ft_1p2 trig v(refb) val={0.9*vdd} fall=1 td=16n targ v(refb) val={0.1*vdd} fall=1 td=16n
.meas tran ref_fall_ps_1p2 param='ft_1p2*1e12'
.meas tran idd_1p2 avg i(Vddb) from=5n to=20n
.meas tran idd_ua_1p2 param='-idd_1p2*1e6'
.meas tran power_uw_1p2 param='-idd_1p2*vdd*1e6'
.meas tran vb_xo_1p2 avg v(vbb) from=5n to=20n
.end
