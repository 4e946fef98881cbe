bias block bench
.include $ROOT/ip/bias.spice
.include $STDCELL

* supply
Vdd vdd 0 {vdd}
Vdd_quiet vdd_quiet 0 {vdd}

* enable and preset through kit buffers
Ven en_source 0 pwl(0 0 10n 0 10.03n {vdd})
Vpreset preset_source 0 pwl(0 0 300n 0 300.03n {vdd} 400n {vdd} 400.03n 0)
Xen_buffer en en_source vdd 0 sg13g2_buf_1
Xpreset_buffer preset preset_source vdd 0 sg13g2_buf_1

Xbias en preset ibias_vco ibias_buffer ibias_ss ibias_helper vmid vb_xo vdd 0 bias

* consumer diodes
Vsense_vco ibias_vco diode_vco 0
Vsense_buffer ibias_buffer diode_buffer 0
Vsense_ss ibias_ss diode_ss 0
Vsense_helper ibias_helper diode_helper 0
XMload_vco diode_vco diode_vco 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMload_buffer diode_buffer diode_buffer 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMload_ss diode_ss diode_ss 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMload_helper diode_helper diode_helper 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* crystal gate and comparator loads
XWxo vb_xo 0 cparasitic c=50f
XWmid vmid 0 cparasitic c=10f

* filter capacitor, held at 0.1 V until the preset switch closes
Vstart start_level 0 0.1
Shold filter start_level 0 preset hold_switch
Spreset filter vmid preset 0 preset_switch
.model hold_switch sw vt={-vdd/2} vh=0.01 ron=10 roff=1e12
.model preset_switch sw vt={vdd/2} vh=0.01 ron=100 roff=1e12
XCfilter filter 0 cap_cmim w=134u l=134u

* compliance copy with one output forced
Xcompliance vdd_quiet 0 forced ibias_b2 ibias_s2 ibias_h2 vmid2 vb_xo2 vdd_quiet 0 bias
Vforced forced 0 0.5
XMload_b2 ibias_b2 ibias_b2 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMload_s2 ibias_s2 ibias_s2 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMload_h2 ibias_h2 ibias_h2 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u

.option method=trap
.control
* start-up, currents, preset
tran 0.05n 420n 0 0.5n
meas tran vsupply avg v(vdd) from=1n to=2n
let half = vsupply / 2
meas tran i_off_ua avg i(Vdd) from=2n to=9n
meas tran t_enable when v(en)=$&half rise=1
meas tran i_vco_ua avg i(Vsense_vco) from=280n to=290n
let settled = 0.9 * i_vco_ua
meas tran t_started when i(Vsense_vco)=$&settled rise=1
let startup_ns = (t_started - t_enable) * 1e9
print startup_ns
meas tran i_buffer_ua avg i(Vsense_buffer) from=280n to=290n
meas tran i_ss_ua avg i(Vsense_ss) from=280n to=290n
meas tran i_helper_ua avg i(Vsense_helper) from=280n to=290n
meas tran v_diode avg v(ibias_vco) from=280n to=290n
meas tran vmid_off avg v(vmid) from=280n to=290n
meas tran vb_xo avg v(vb_xo) from=280n to=290n
meas tran v_startup avg v(xbias.start) from=280n to=290n
meas tran supply_preset_off_ua avg i(Vdd) from=280n to=290n
meas tran supply_preset_on_ua avg i(Vdd) from=380n to=399n
meas tran vmid_on avg v(vmid) from=390n to=399n
meas tran t_preset when v(preset)=$&half rise=1
let error = abs(v(filter) - vmid_on)
meas tran t_preset_done when error=0.01 cross=last from=300n to=399n
let preset_ns = (t_preset_done - t_preset) * 1e9
print preset_ns
let i_off_ua = -i_off_ua * 1e6
let supply_preset_off_ua = -supply_preset_off_ua * 1e6
let supply_preset_on_ua = -supply_preset_on_ua * 1e6
let power_mw = supply_preset_off_ua * vsupply * 1e-3
let i_vco_ua = i_vco_ua * 1e6
let i_buffer_ua = i_buffer_ua * 1e6
let i_ss_ua = i_ss_ua * 1e6
let i_helper_ua = i_helper_ua * 1e6
let started = i_vco_ua gt 10
print i_off_ua supply_preset_off_ua supply_preset_on_ua power_mw
print i_vco_ua i_buffer_ua i_ss_ua i_helper_ua started

* output compliance
dc Vforced 0.2 1.0 0.01
meas dc i_at_0p3 find i(Vforced) at=0.3
meas dc i_at_0p5 find i(Vforced) at=0.5
meas dc i_at_0p8 find i(Vforced) at=0.8
let compliance_0p3_pct = 100 * (i_at_0p3 / i_at_0p5 - 1)
let compliance_0p8_pct = 100 * (i_at_0p8 / i_at_0p5 - 1)
print compliance_0p3_pct compliance_0p8_pct
.endc
.end
