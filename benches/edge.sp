ref_buffer sampling edge testbench: ref into the sampler, pulser, pfd and phase monitor
.include $ROOT/ip/ref_buffer.spice
.include $ROOT/ip/bias.spice
.include $ROOT/ip/sampler.spice
.include $ROOT/ip/pulser.spice
.include $ROOT/ip/pfd.spice
.include $ROOT/ip/phase_monitor.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=trap
.param first_edge=9n
.csparam supply={vdd}
.csparam event={first_edge}

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* crystal through 50 Ohm, 0.6 and 1.2 V peak to peak
Vxa sxa 0 sin(0 0.3 200meg)
Rxa sxa xoa 50
Vxb sxb 0 sin(0 0.6 200meg)
Rxb sxb xob 50

* a bias block for each buffer's vb_xo, as in the block bench
* Each buffer's input resistor carries its crystal onto vb_xo, so a shared
* vb_xo would put one crystal's ripple on the other buffer.
Ven en 0 {vdd}
Xbias_a en 0 ia1 ia2 ia3 ia4 vmid_a vb_xo_a vdd vss bias
Xbias_b en 0 ib1 ib2 ib3 ib4 vmid_b vb_xo_b vdd vss bias
XMa1 ia1 ia1 vss vss sg13_lv_nmos w=2u l=1u
XMa2 ia2 ia2 vss vss sg13_lv_nmos w=2u l=1u
XMa3 ia3 ia3 vss vss sg13_lv_nmos w=2u l=1u
XMa4 ia4 ia4 vss vss sg13_lv_nmos w=2u l=1u
XMb1 ib1 ib1 vss vss sg13_lv_nmos w=2u l=1u
XMb2 ib2 ib2 vss vss sg13_lv_nmos w=2u l=1u
XMb3 ib3 ib3 vss vss sg13_lv_nmos w=2u l=1u
XMb4 ib4 ib4 vss vss sg13_lv_nmos w=2u l=1u

* divider outputs through kit buffers, 800, 400 and 200 MHz
Vd800 d800_in 0 pulse(0 {vdd} 0.2n 30p 30p 0.595n 1.25n)
Xd800 div800 d800_in vdd vss sg13g2_buf_2
Vd400 d400_in 0 pulse(0 {vdd} 0.2n 30p 30p 1.22n 2.5n)
Xd400 div400 d400_in vdd vss sg13g2_buf_1
Vfb fb_in 0 pulse(0 {vdd} 0.4n 30p 30p 2.47n 5n)
Xfb fb fb_in vdd vss sg13g2_buf_2
Vss_en ss_en 0 {vdd}

* tank at 32 times the crystal
Vtp tank_p 0 sin(0.72 0.4 6.4g)
Vtn tank_n 0 sin(0.72 -0.4 6.4g)

* 0.6 V peak to peak: buffer, top-level wire and the blocks on ref
Xbuffer_a xoa ref_a vb_xo_a vdd vss ref_buffer
XWref_a ref_a vss cparasitic c=20f
Xsampler_a ref_a tank_p tank_n sample_pa sample_na vdd vss sampler
Xpulser_a ref_a div800 ss_en pulse_a pulse_b_a vdd vss pulser
Xpfd_a ref_a fb up_a dn_a vdd vss pfd
Xphase_a ref_a fb div400 ref_slow_a ref_missing_a in_window_a vdd vss phase_monitor

* 1.2 V peak to peak, the same loads
Xbuffer_b xob ref_b vb_xo_b vdd vss ref_buffer
XWref_b ref_b vss cparasitic c=20f
Xsampler_b ref_b tank_p tank_n sample_pb sample_nb vdd vss sampler
Xpulser_b ref_b div800 ss_en pulse_b pulse_b_b vdd vss pulser
Xpfd_b ref_b fb up_b dn_b vdd vss pfd
Xphase_b ref_b fb div400 ref_slow_b ref_missing_b in_window_b vdd vss phase_monitor

.control
* Limit the step to 5 ps, as the block bench does, so the edge is not read slow.
tran 5p 16.5n 0 5p
let edges = 2

* 1.2 V peak to peak first, so rise_ps is left holding the 0.6 V case
let probe = v(ref_b)
.include $ROOT/benches/measures/rise.inc
let rise_1p2_ps = rise_ps
let rise_faults_1p2 = rise_faults

* sampler switch gate, 0.6 V peak to peak
let probe = v(xsampler_a.gate_s)
.include $ROOT/benches/measures/rise.inc
let gate_rise_ps = rise_ps
let gate_rise_faults = rise_faults

* ref at the sampler, 0.6 V peak to peak
let probe = v(ref_a)
.include $ROOT/benches/measures/rise.inc
print rise_ps rise_faults rise_1p2_ps rise_faults_1p2 gate_rise_ps gate_rise_faults
.endc
.end
