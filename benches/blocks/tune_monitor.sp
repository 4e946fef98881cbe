tune_monitor testbench, vctrl sweep, enable kicks and step delays
.include $ROOT/ip/tune_monitor.spice
.include $STDCELL
.option method=trap

.param lo=0.1 hi={vdd-0.1} start=300n ramp=40u ton=50n toff=1 en_start=0 ctrl_ac=0 mid_ac=0
.csparam supply={vdd}
.param step1=0.5 step2=0.5 step3=0.5 step4=0.5 step5=0.5

* supplies, the monitor on its own source
Vdd vdd 0 {vdd}
Vsup vdd_monitor 0 {vdd}

* monitor_en from a kit buffer
Ven en_src 0 pwl(0 {en_start} {ton} {en_start} {ton+30p} {vdd} {toff} {vdd} {toff+30p} 0)
Xen_drv monitor_en en_src vdd 0 sg13g2_buf_1

* vmid from the weak bias divider, 25 kOhm
Vmid mid_src 0 dc {vdd/2} ac {mid_ac}
Rmid mid_src vmid 25k
XWmid vmid 0 cparasitic c=30f

* vctrl held by C2 through the filter resistor
Vctrl ctrl_src 0 ac {ctrl_ac} pwl(0 {lo} {start} {lo} {start+ramp} {hi} {start+2*ramp} {lo}
+ {start+2*ramp+500n} {step1} {start+2*ramp+501n} {step2}
+ {start+2*ramp+1000n} {step2} {start+2*ramp+1001n} {step3}
+ {start+2*ramp+1500n} {step3} {start+2*ramp+1501n} {step4}
+ {start+2*ramp+2000n} {step4} {start+2*ramp+2001n} {step5})
Rfilter ctrl_src vctrl 10k
Cripple vctrl 0 1.7p

* monitor into the synchroniser inputs
Xdut vctrl vmid monitor_en above_mid out_of_window vdd_monitor 0 tune_monitor
XWa above_mid 0 cparasitic c=10f
XWw out_of_window 0 cparasitic c=10f
Xload_a above_load above_mid vdd 0 sg13g2_inv_1
Xload_w window_load out_of_window vdd 0 sg13g2_inv_1

.control
* results kept across plots
let half = 0.6
let level = 0
let index = 0
let wrong = 0
let kicks_on = vector(4)
let kicks_off = vector(4)
let kicks_mid = vector(4)
let ready = vector(4)
let levels = vector(4)
let supply_on_ua = 0
let supply_off_na = 0

* input load with the monitor on and off, DC and at 10 MHz
let cin = vector(3)
let leak = vector(2)
let run = 0
foreach state on off mid
  if run = 0
    alterparam en_start = $&supply
    alterparam ctrl_ac = 1
    alterparam mid_ac = 0
  end
  if run = 1
    alterparam en_start = 0
  end
  if run = 2
    alterparam en_start = $&supply
    alterparam ctrl_ac = 0
    alterparam mid_ac = 1
  end
  reset
  op
  if run < 2
    let leak[run] = abs((v(ctrl_src) - v(vctrl))/10k)*1e12
  else
    let leak[run - 1] = abs((v(mid_src) - v(vmid))/25k)*1e12
  end
  ac lin 1 10meg 10meg
  if run < 2
    let current = (v(ctrl_src) - v(vctrl))/10k - 2*pi*1e7*j(1)*1.7p*v(vctrl)
    let cin[run] = 1e15*imag(current/v(vctrl))/(2*pi*1e7)
  else
    let current = (v(mid_src) - v(vmid))/25k
    let cin[run] = 1e15*imag(current/v(vmid))/(2*pi*1e7)
  end
  let run = run + 1
end
let cin_on_ff = cin[0]
let cin_off_ff = cin[1]
let cmid_ff = cin[2]
let vctrl_dc_pa = leak[0]
let vmid_dc_pa = leak[1]
echo "input load: vctrl $&cin_on_ff fF on, $&cin_off_ff fF off, $&vctrl_dc_pa pA; vmid $&cmid_ff fF, $&vmid_dc_pa pA"
print cin_on_ff cin_off_ff cmid_ff vctrl_dc_pa vmid_dc_pa

* slow sweep up and back, then steps across each threshold
echo "sweep of vctrl, 1 V in 40 us each way"
let vlow = supply/2 - 0.1
let vhigh = supply/2 + 0.1
let vbelow = 0.2
let vabove = supply - 0.15
alterparam en_start = 0
alterparam mid_ac = 0
alterparam step1 = $&vlow
alterparam step2 = $&vhigh
alterparam step3 = $&vbelow
alterparam step4 = $&vlow
alterparam step5 = $&vabove
reset
save v(vctrl) v(vmid) v(above_mid) v(out_of_window) v(monitor_en) i(vsup)
tran 2n 82.8u 0 2n
let half = supply/2
let tsweep = 300n
let tturn = 40.3u
let tsteps = 80.3u
meas tran above_up_v find v(vctrl) when v(above_mid)=$&half rise=1 td=$&tsweep > /dev/null
meas tran above_down_v find v(vctrl) when v(above_mid)=$&half fall=1 td=$&tturn > /dev/null
meas tran vmid_v avg v(vmid) from=$&tsweep to=$&tsteps > /dev/null
meas tran low_up_v find v(vctrl) when v(out_of_window)=$&half fall=1 td=$&tsweep > /dev/null
meas tran high_up_v find v(vctrl) when v(out_of_window)=$&half rise=1 td=$&tsweep > /dev/null
meas tran high_down_v find v(vctrl) when v(out_of_window)=$&half fall=1 td=$&tturn > /dev/null
meas tran low_down_v find v(vctrl) when v(out_of_window)=$&half rise=1 td=$&tturn > /dev/null
meas tran supply_sweep_ua avg i(vsup) from=$&tsweep to=$&tsteps > /dev/null

* figures of the sweep
let above_trip_mv = (above_up_v - vmid_v)*1000
let above_return_mv = (above_down_v - vmid_v)*1000
let hysteresis_mv = above_trip_mv - above_return_mv
let low_trip_v = low_up_v
let high_trip_v = high_up_v
let low_return_v = low_down_v
let high_return_v = high_down_v
let low_error_mv = (low_trip_v - 0.3)*1000
let high_error_mv = (high_trip_v - supply + 0.3)*1000
let supply_sweep_ua = -supply_sweep_ua*1e6
print above_trip_mv above_return_mv hysteresis_mv
print low_trip_v high_trip_v low_return_v high_return_v low_error_mv high_error_mv
print supply_sweep_ua

* step delays, from vctrl crossing its trip to the output edge
let above_step = tsteps + 500n
let below_step = tsteps + 1000n
let inside_step = tsteps + 1500n
let outside_step = tsteps + 2000n
meas tran t_cross1 when v(vctrl)=$&above_up_v rise=1 td=$&above_step > /dev/null
meas tran t_out1 when v(above_mid)=$&half rise=1 td=$&above_step > /dev/null
meas tran t_cross2 when v(vctrl)=$&above_down_v fall=1 td=$&below_step > /dev/null
meas tran t_out2 when v(above_mid)=$&half fall=1 td=$&below_step > /dev/null
meas tran t_cross3 when v(vctrl)=$&low_down_v fall=1 td=$&below_step > /dev/null
meas tran t_out3 when v(out_of_window)=$&half rise=1 td=$&below_step > /dev/null
meas tran t_cross4 when v(vctrl)=$&low_up_v rise=1 td=$&inside_step > /dev/null
meas tran t_out4 when v(out_of_window)=$&half fall=1 td=$&inside_step > /dev/null
meas tran t_cross5 when v(vctrl)=$&high_up_v rise=1 td=$&outside_step > /dev/null
meas tran t_out5 when v(out_of_window)=$&half rise=1 td=$&outside_step > /dev/null
let delay_above_ns = (t_out1 - t_cross1)*1e9
let delay_below_ns = (t_out2 - t_cross2)*1e9
let delay_low_ns = (t_out3 - t_cross3)*1e9
let delay_inside_ns = (t_out4 - t_cross4)*1e9
let delay_high_ns = (t_out5 - t_cross5)*1e9
let delays = vector(5)
let delays[0] = delay_above_ns
let delays[1] = delay_below_ns
let delays[2] = delay_low_ns
let delays[3] = delay_inside_ns
let delays[4] = delay_high_ns
let delay_max_ns = vecmax(delays)
print delay_above_ns delay_below_ns delay_low_ns delay_inside_ns delay_high_ns delay_max_ns

* enable on at 200 ns and off at 1.2 us with vctrl held at four levels, off current at 3 us
let levels[0] = 0.2
let levels[1] = supply/2 - 0.1
let levels[2] = supply/2 + 0.1
let levels[3] = supply - 0.15
alterparam ton = 200n
alterparam toff = 1.2u
alterparam start = 10u
let index = 0
while index < 4
  let level = levels[index]
  alterparam lo = $&level
  alterparam hi = $&level
  alterparam step1 = $&level
  alterparam step2 = $&level
  alterparam step3 = $&level
  alterparam step4 = $&level
  alterparam step5 = $&level
  reset
  save v(vctrl) v(vmid) v(above_mid) v(out_of_window) v(monitor_en) i(vsup)
  tran 0.1n 3.2u 0 0.5n
  meas tran base_ctrl find v(vctrl) at=195n > /dev/null
  meas tran base_mid find v(vmid) at=195n > /dev/null
  meas tran on_max max v(vctrl) from=195n to=1.19u > /dev/null
  meas tran on_min min v(vctrl) from=195n to=1.19u > /dev/null
  meas tran off_max max v(vctrl) from=1.19u to=3.2u > /dev/null
  meas tran off_min min v(vctrl) from=1.19u to=3.2u > /dev/null
  meas tran mid_max max v(vmid) from=195n to=3.2u > /dev/null
  meas tran mid_min min v(vmid) from=195n to=3.2u > /dev/null
  let kicks_on[index] = 1000*abs(on_max - base_ctrl)
  if abs(on_min - base_ctrl) > abs(on_max - base_ctrl)
    let kicks_on[index] = 1000*abs(on_min - base_ctrl)
  end
  let kicks_off[index] = 1000*abs(off_max - base_ctrl)
  if abs(off_min - base_ctrl) > abs(off_max - base_ctrl)
    let kicks_off[index] = 1000*abs(off_min - base_ctrl)
  end
  let kicks_mid[index] = 1000*abs(mid_max - base_mid)
  if abs(mid_min - base_mid) > abs(mid_max - base_mid)
    let kicks_mid[index] = 1000*abs(mid_min - base_mid)
  end

  * outputs that should stay low never glitch, the others are high from 500 ns, all low when off
  let want_above = level gt base_mid
  let want_window = (level lt 0.3) + (level gt supply - 0.3)
  let settled = (time ge 500n)*(time le 1.19u)
  let after = (time ge 1.25u)
  let above_bad = vecmax((1 - want_above)*v(above_mid) + want_above*settled*(supply - v(above_mid)) + after*v(above_mid))
  let window_bad = vecmax((1 - want_window)*v(out_of_window) + want_window*settled*(supply - v(out_of_window)) + after*v(out_of_window))
  if above_bad > half
    let wrong = wrong + 1
  end
  if window_bad > half
    let wrong = wrong + 1
  end

  * time from the enable edge to the outputs it should raise
  meas tran t_enable when v(monitor_en)=$&half rise=1 > /dev/null
  let ready[index] = 0
  if want_above > 0
    meas tran t_above when v(above_mid)=$&half rise=1 > /dev/null
    let ready[index] = (t_above - t_enable)*1e9
  end
  if want_window > 0
    meas tran t_window when v(out_of_window)=$&half rise=1 > /dev/null
    let ready[index] = (t_window - t_enable)*1e9
  end
  meas tran supply_on avg i(vsup) from=1.0u to=1.19u > /dev/null
  meas tran supply_off avg i(vsup) from=3.0u to=3.2u > /dev/null
  let on_ua = -supply_on*1e6
  let off_na = -supply_off*1e9
  let kick_on = kicks_on[index]
  let kick_off = kicks_off[index]
  let kick_mid = kicks_mid[index]
  let ready_ns = ready[index]
  echo "vctrl $&level V: kick on $&kick_on mV, off $&kick_off mV, vmid $&kick_mid mV, ready $&ready_ns ns, supply $&on_ua uA on, $&off_na nA off, bad $&above_bad $&window_bad"
  if index = 1
    let supply_on_ua = on_ua
    let supply_off_na = off_na
  end
  let index = index + 1
end

* figures of the enable runs
let kick_on_mv = vecmax(kicks_on)
let kick_off_mv = vecmax(kicks_off)
let vmid_kick_mv = vecmax(kicks_mid)
let ready_max_ns = vecmax(ready)
let wrong_outputs = wrong
print kick_on_mv kick_off_mv vmid_kick_mv ready_max_ns wrong_outputs
print supply_on_ua
print supply_off_na
.endc
.end
