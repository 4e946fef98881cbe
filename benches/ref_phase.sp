ref_buffer phase testbench: ref's low phase and the pump pulses, crystal at 0.6 V peak to peak, vb_xo from the bias block
.include $ROOT/ip/ref_buffer.spice
.include $ROOT/ip/bias.spice
.include $ROOT/ip/sampler.spice
.include $ROOT/ip/pulser.spice
.include $ROOT/ip/ss_pump.spice
.include $ROOT/ip/loop_filter.spice
.include $ROOT/ip/pfd.spice
.include $ROOT/ip/phase_monitor.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=trap
.param first_edge=15n
.csparam supply={vdd}
.csparam event={first_edge}

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* crystal, 0.6 V peak to peak through 50 Ohm, 1 pF of pad
Vxo xo_src 0 sin(0 0.3 200meg)
Rxo xo_src xo 50
XCpad xo vss cparasitic c=1p

* bias block, on, presets off
Ven en_src 0 {vdd}
Xen en en_src vdd vss sg13g2_buf_1
Vpreset preset 0 0
Xbias en preset ibias_vco ibias_buffer ibias_ss ibias_helper vmid vb_xo vdd vss bias

* mirror loads on the outputs that no block here takes
XMvco ibias_vco ibias_vco vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMbuf ibias_buffer ibias_buffer vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMhelp ibias_helper ibias_helper vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* divider outputs through kit buffers, 800, 400 and 200 MHz
Vd800 d800_in 0 pulse(0 {vdd} 0.2n 30p 30p 0.595n 1.25n)
Xd800 div800 d800_in vdd vss sg13g2_buf_2
XWd800 div800 vss cparasitic c=10f
Vd400 d400_in 0 pulse(0 {vdd} 0.2n 30p 30p 1.22n 2.5n)
Xd400 div400 d400_in vdd vss sg13g2_buf_1
Vfb fb_in 0 pulse(0 {vdd} 0.4n 30p 30p 2.47n 5n)
Xfb fb fb_in vdd vss sg13g2_buf_2
XWfb fb vss cparasitic c=10f
Vss_en ss_en_in 0 {vdd}
Xss_en ss_en ss_en_in vdd vss sg13g2_buf_1

* tank at 32 times the crystal
Vtp tank_p 0 sin(0.72 0.4 6.4g)
Vtn tank_n 0 sin(0.72 -0.4 6.4g)

* reference buffer and the top level's blocks on ref
Xref xo ref vb_xo vdd vss ref_buffer
XWref ref vss cparasitic c=20f
Xsampler ref tank_p tank_n sample_p sample_n vdd vss sampler
Xpulser ref div800 ss_en pulse pulse_b vdd vss pulser
Xpfd ref fb up dn vdd vss pfd
Xphase ref fb div400 ref_slow ref_missing in_window vdd vss phase_monitor

* pump and filter behind the pulser and sampler
Xpump sample_p sample_n pulse pulse_b ibias_ss vctrl vdd vss ss_pump
Xfilter vctrl preset vmid vss loop_filter
* Start the holds near their held level, without which the fast corner found no operating point.
.ic v(vctrl)={vdd/2} v(xfilter.plate)={vdd/2} v(sample_p)=1.1 v(sample_n)=1.1

.control
* Limit the step to 5 ps, as the edge bench does.
tran 5p 62n 0 5p
rusage time
let cycles = 8

* eight reference cycles after the first three
let probe = v(ref)
let pulse = v(pulse)
.include $ROOT/benches/measures/ref_phases.inc
let ref_low_ns = low_ns
let ref_high_ns = high_ns

* gate bias of the crystal input, for the record
meas tran vb_xo_v avg v(vb_xo) from=15n to=55n
print ref_low_ns ref_high_ns pulse_errors phase_faults
.endc
.end
