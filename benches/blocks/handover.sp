handover bench, helper_en falling across the pfd reset pulse with the helper loop locked
.include $ROOT/ip/pfd.spice
.include $ROOT/ip/helper_pump.spice
.include $ROOT/ip/loop_filter.spice
.include $ROOT/ip/bias.spice
.include $STDCELL
.option method=trap

.param phase_ps=2000 tref=5n edge=30p first=2n

* helper loop at hand-over, fb at a skew after ref
.subckt handover vdd vss skew=0

* ref and fb through equal kit drivers, fb 4 to 7 ps later under the pump's flop clock
Vref ref_source vss pulse({vdd} 0 {first} {edge} {edge} {3.55n-edge} {tref})
Vfb fb_source vss pulse({vdd} 0 {first+skew} {edge} {edge} {tref/2-edge} {tref})
Xref_stage ref_b ref_source vdd vss sg13g2_inv_1
Xref_driver ref ref_b vdd vss sg13g2_buf_2
Xfb_stage fb_b fb_source vdd vss sg13g2_inv_1  ; output stage of ff200
Xfb_driver fb fb_b vdd vss sg13g2_buf_2  ; the divider's fb buffer
XWref ref vss cparasitic c=10f
XWfb fb vss cparasitic c=10f

* helper_en falls once, phase_ps after the second fb edge
Vhelper he_source vss pwl(0 {vdd} {first+tref+skew+phase_ps*1p} {vdd} {first+tref+skew+phase_ps*1p+edge} 0)
Xlogic he_logic he_source vdd vss sg13g2_buf_1  ; output stage of the logic's flop
Xbuf_he helper_en he_logic vdd vss sg13g2_buf_1  ; the top level's helper_en buffer

* bias with its outputs loaded, as at hand-over
Xon en vdd vss sg13g2_tiehi
Xoff preset vdd vss sg13g2_tielo
Xbias en preset ibias_vco ibias_buffer ibias_ss ibias_helper vmid vb_xo vdd vss bias
XMload_vco ibias_vco ibias_vco vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; consumer diode
XMload_buffer ibias_buffer ibias_buffer vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; consumer diode
XMload_ss ibias_ss ibias_ss vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; consumer diode
XWxo vb_xo vss cparasitic c=50f

* helper loop
Xpfd ref fb up dn vdd vss pfd
Xhelper up dn helper_en fb ibias_helper vctrl vdd vss helper_pump
Xfilter vctrl preset vmid vss loop_filter
.ends

* supply
Vdd vdd 0 {vdd}

* fb 20 ps early and 20 ps late, the helper loop's static offset
Xearly vdd 0 handover skew=-20p
Xlate vdd 0 handover skew=20p

* vctrl at mid-supply
.ic v(xearly.vctrl)={vdd/2} v(xearly.xfilter.plate)={vdd/2}
.ic v(xlate.vctrl)={vdd/2} v(xlate.xfilter.plate)={vdd/2}

.control
let cases = 0
let worst_mv = 0
let worst_fc = 0
let worst_phase_ps = 0
let reference_early = 0
let reference_late = 0

* The reference case drops helper_en 2 ns after fb, past the pulses, and runs first.
* Each case's filter charge is taken against it over the same window, so the pump's
* ordinary correction, its switching off and the pfd's own pulses cancel.
foreach step 2000 0 50 100 150 200 250 300 350 400 450 500 550 600 650 700 750 800 850 900 950 1000
  alterparam phase_ps=$step
  reset
  tran 5p 11.4n 0 20p
  let half = v(vdd)[0]/2

  * read the filter capacitance from the kit
  let c1 = @c.xearly.xfilter.xc1a.c1[capacitance] + @c.xearly.xfilter.xc1b.c1[capacitance]
  let c1 = c1 + @c.xearly.xfilter.xc1c.c1[capacitance] + @c.xearly.xfilter.xc1d.c1[capacitance]
  let c1 = c1 + @c.xearly.xfilter.xc1e.c1[capacitance]
  let c2 = @c.xearly.xfilter.xc2.c1[capacitance]
  if c1 < 1p or c2 < 0.1p
    echo "Error: handover: filter capacitance not found"
  end

  foreach side early late
    * find the fb edge, the helper_en fall and the pump's own enable going off
    let fb_edge = -1
    let fall = -1
    let off = -1
    meas tran fb_edge when v(x{$side}.fb)=$&half rise=1 td=6n > /dev/null
    meas tran fall when v(x{$side}.helper_en)=$&half fall=1 > /dev/null
    meas tran off when v(x{$side}.xhelper.en_b)=$&half rise=1 > /dev/null
    if fb_edge < 6n or fall < 6n or off < fall
      echo "Error: handover: {$side} case {$step} has no fb edge, helper_en fall or pump off"
    end
    let phase_ps = (fall - fb_edge)*1e12
    let off_ps = (off - fb_edge)*1e12

    * take the charge on C1 and C2 from 2.5 ns before the edge to 4.4 ns after it
    * Their sum needs no wait for the zero resistor to share it out.
    let plate_start = -1
    let plate_stop = -1
    let vctrl_start = -1
    let vctrl_stop = -1
    meas tran plate_start find v(x{$side}.xfilter.plate) at=4.5n > /dev/null
    meas tran plate_stop find v(x{$side}.xfilter.plate) at=11.4n > /dev/null
    meas tran vctrl_start find v(x{$side}.vctrl) at=4.5n > /dev/null
    meas tran vctrl_stop find v(x{$side}.vctrl) at=11.4n > /dev/null
    if plate_start < 0 or plate_stop < 0 or vctrl_start < 0 or vctrl_stop < 0
      echo "Error: handover: {$side} case {$step} has no filter voltage"
    end
    let charge = c1*(plate_stop - plate_start) + c2*(vctrl_stop - vctrl_start)

    if cases eq 0
      * keep the reference charge, skew and pulse widths
      let reference_{$side} = charge
      let ref_edge = -1
      let up_rise = -1
      let up_fall = -1
      let dn_rise = -1
      let dn_fall = -1
      meas tran ref_edge when v(x{$side}.ref)=$&half rise=1 td=6n > /dev/null
      meas tran up_rise when v(x{$side}.up)=$&half rise=1 td=6n > /dev/null
      meas tran up_fall when v(x{$side}.up)=$&half fall=1 td=6n > /dev/null
      meas tran dn_rise when v(x{$side}.dn)=$&half rise=1 td=6n > /dev/null
      meas tran dn_fall when v(x{$side}.dn)=$&half fall=1 td=6n > /dev/null
      if ref_edge < 6n or up_rise < 6n or up_fall < up_rise or dn_rise < 6n or dn_fall < dn_rise
        echo "Error: handover: {$side} reference case has no pfd pulse"
      end
      let skew_ps = (fb_edge - ref_edge)*1e12
      let up_ps = (up_fall - up_rise)*1e12
      let dn_ps = (dn_fall - dn_rise)*1e12
      echo "skew_{$side}_ps = $&skew_ps"
      echo "up_{$side}_ps = $&up_ps"
      echo "dn_{$side}_ps = $&dn_ps"
      echo "reference_phase_{$side}_ps = $&phase_ps"
      echo "reference_off_{$side}_ps = $&off_ps"
    else
      * settled change against the reference case
      let change_fc = (charge - reference_{$side})*1e15
      let change_mv = (charge - reference_{$side})/(c1 + c2)*1e3
      echo "phase_{$side}_{$step}_ps = $&phase_ps"
      echo "off_{$side}_{$step}_ps = $&off_ps"
      echo "vctrl_{$side}_{$step}_mv = $&change_mv"
      if abs(change_mv) > worst_mv
        let worst_mv = abs(change_mv)
        let worst_fc = abs(change_fc)
        let worst_phase_ps = phase_ps
      end
    end
  end
  let cases = cases + 1
end

* every case ran
if cases < 22
  echo "Error: handover: only $&cases cases ran"
end
let handover_vctrl_mv = worst_mv
let handover_charge_fc = worst_fc
let handover_worst_phase_ps = worst_phase_ps
print handover_vctrl_mv handover_charge_fc handover_worst_phase_ps
.endc
.end
