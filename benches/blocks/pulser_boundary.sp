pulser testbench, div800 phases around the selection threshold
.include $ROOT/ip/pulser.spice
.include $STDCELL
.option method=trap

.param phase=0 tref=5n thigh=3n tdiv=1.25n edge=30p

* supplies, the pulser on its own source
Vdd vdd 0 {vdd}
Vss vss 0 0
Vsup vddp 0 {vdd}

* ref rises at 1 ns, div800 rises phase later, enable on for three cycles
Vref ref_src 0 pulse({vdd} 0 1n {edge} {edge} {thigh-edge} {tref})
Vdiv div_src 0 pulse({vdd} 0 {1n-tdiv+phase} {edge} {edge} {tdiv/2-edge} {tdiv})
Ven en_src 0 pwl(0 0 5n 0 {5n+edge} {vdd} 19.5n {vdd} {19.5n+edge} 0)

* kit drivers, with current probes into the pulser inputs
Xref_drv ref_drv ref_src vdd vss sg13g2_inv_1
Xdiv_drv div_drv div_src vdd vss sg13g2_inv_1
Xen_drv en_drv en_src vdd vss sg13g2_buf_1
Vref_probe ref_drv ref 0
Vdiv_probe div_drv div800 0
Ven_probe en_drv ss_en 0

* pulser into the pump switch gates
Xdut ref div800 ss_en pulse pulse_b vddp vss pulser
Cpulse pulse vss 10f
Cpulse_b pulse_b vss 10f

.control
define total(x) mean(x)*length(x)
let nominal = 0.625e-9
let worst_width = nominal
let worst_own = 0
let delay_min = 1
let delay_max = 0
let margin_min = 1
let skew_max = 0
let count_min = 10
let count_max = 0
let disabled_max = 0
let current_max = 0
let idle_max = 0
let ref_cap = 0
let div_cap = 0
let en_cap = 0

foreach offset 0.44n 0.47n 0.5n 0.52n 0.54n 0.56n 0.58n 0.6n 0.62n 0.64n 0.67n 0.7n
  alterparam phase=$offset
  reset
  tran 2p 25n 0 6.25p
  echo "phase $offset simulated"
  let vsupply = v(vdd)[0]
  let half = 0.5*vsupply
  let low = 0.2*vsupply

  * crossing times of each node, 1 s where none
  let last = length(time) - 1
  let ta = time[0,last-1]
  let tb = time[1,last]
  let dt = tb - ta
  foreach node ref div800 pulse pulse_b
    let ya = v($node)[0,last-1]
    let yb = v($node)[1,last]
    let up = (ya lt half)*(yb ge half)
    let down = (ya ge half)*(yb lt half)
    let cross = ta + (half - ya)/(yb - ya + 1 - up - down)*(tb - ta)
    let rise_$node = up*cross + (1 - up)
    let fall_$node = down*cross + (1 - down)
  end

  * crossings near the rails, to catch runt pulses
  let ya = v(pulse)[0,last-1]
  let yb = v(pulse)[1,last]
  let runt_pulse = ta*(ya lt low)*(yb ge low) + 1 - (ya lt low)*(yb ge low)
  let ya = v(pulse_b)[0,last-1]
  let yb = v(pulse_b)[1,last]
  let runt_pulse_b = ta*(ya gt vsupply - low)*(yb le vsupply - low) + 1 - (ya gt vsupply - low)*(yb le vsupply - low)

  * pulses while disabled
  let idle = (runt_pulse lt 5n) + (runt_pulse ge 19.5n)*(runt_pulse lt 1)
  let idle = idle + (runt_pulse_b lt 5n) + (runt_pulse_b ge 19.5n)*(runt_pulse_b lt 1)
  let disabled = total(idle)
  if disabled > disabled_max
    let disabled_max = disabled
  end

  * supply current, enabled over three cycles and disabled over the last 4 ns
  let ia = i(vsup)[0,last-1]
  let ib = i(vsup)[1,last]
  let charge = -0.5*(ia + ib)*dt
  let current = total(charge*(ta ge 6n)*(tb le 21n))/15n
  if current > current_max
    let current_max = current
  end
  let current = total(charge*(ta ge 21n))/(time[last] - 21n)
  if current > idle_max
    let idle_max = current
  end

  * input capacitance from the charge of one rising edge
  let ia = i(vref_probe)[0,last-1]
  let ib = i(vref_probe)[1,last]
  let edge_time = vecmin(rise_ref + (rise_ref lt 11n))
  let cap = total(0.5*(ia + ib)*dt*(ta ge edge_time - 0.15n)*(tb le edge_time + 0.25n))/vsupply
  if cap > ref_cap
    let ref_cap = cap
  end
  let ia = i(vdiv_probe)[0,last-1]
  let ib = i(vdiv_probe)[1,last]
  let edge_time = vecmin(rise_div800 + (rise_div800 lt 11n))
  let cap = total(0.5*(ia + ib)*dt*(ta ge edge_time - 0.15n)*(tb le edge_time + 0.25n))/vsupply
  if cap > div_cap
    let div_cap = cap
  end
  let ia = i(ven_probe)[0,last-1]
  let ib = i(ven_probe)[1,last]
  let cap = total(0.5*(ia + ib)*dt*(ta ge 4.9n)*(tb le 5.5n))/vsupply
  if cap > en_cap
    let en_cap = cap
  end

  * one reference cycle at a time
  foreach start 6n 11n 16n
    let inside = (runt_pulse ge $start)*(runt_pulse lt $start+5n)
    let inside = inside + (runt_pulse_b ge $start)*(runt_pulse_b lt $start+5n)
    let count = total(inside)/2
    if count < count_min
      let count_min = count
    end
    if count > count_max
      let count_max = count
    end
    let pulse_rise = vecmin(rise_pulse + (rise_pulse lt $start))
    let pulse_fall = vecmin(fall_pulse + (fall_pulse lt pulse_rise))
    let pulse_b_fall = vecmin(fall_pulse_b + (fall_pulse_b lt pulse_rise - 0.2n))
    let pulse_b_rise = vecmin(rise_pulse_b + (rise_pulse_b lt pulse_fall - 0.2n))
    let ref_rise = vecmin(rise_ref + (rise_ref lt $start - 0.1n))
    let ref_fall = vecmin(fall_ref + (fall_ref lt ref_rise))
    let div_rise = vecmax(rise_div800*(rise_div800 lt pulse_rise))
    let div_fall = vecmin(fall_div800 + (fall_div800 lt div_rise))
    let width = pulse_fall - pulse_rise
    let own = width - (div_fall - div_rise)
    let delay = pulse_rise - ref_rise
    let margin = ref_fall - pulse_fall
    let skew_on = pulse_b_fall - pulse_rise
    let skew_off = pulse_b_rise - pulse_fall
    let phase_start = div_rise - ref_rise
    echo "phase $offset cycle $start: high phase at $&phase_start width $&width own $&own delay $&delay margin $&margin skew $&skew_on $&skew_off pulses $&count"
    if abs(width - nominal) > abs(worst_width - nominal)
      let worst_width = width
    end
    if abs(own) > abs(worst_own)
      let worst_own = own
    end
    if delay < delay_min
      let delay_min = delay
    end
    if delay > delay_max
      let delay_max = delay
    end
    if margin < margin_min
      let margin_min = margin
    end
    if abs(skew_on) > abs(skew_max)
      let skew_max = skew_on
    end
    if abs(skew_off) > abs(skew_max)
      let skew_max = skew_off
    end
  end
end

* figures
let pulse_width_ns = worst_width*1e9
let pulse_width_dev_pct = 100*(worst_width - nominal)/nominal
let pulser_width_error_ps = worst_own*1e12
let delay_min_ns = delay_min*1e9
let delay_max_ns = delay_max*1e9
let end_before_ref_fall_ns = margin_min*1e9
let skew_ps = skew_max*1e12
let pulses_min = count_min
let pulses_max = count_max
let pulses_disabled = disabled_max
let supply_ua = current_max*1e6
let supply_disabled_ua = idle_max*1e6
let power_uw = current_max*vsupply*1e6
let ref_cap_ff = ref_cap*1e15
let div800_cap_ff = div_cap*1e15
let ss_en_cap_ff = en_cap*1e15
print pulse_width_ns pulse_width_dev_pct pulser_width_error_ps
print delay_min_ns delay_max_ns end_before_ref_fall_ns skew_ps
print pulses_min pulses_max pulses_disabled
print supply_ua supply_disabled_ua power_uw
print ref_cap_ff div800_cap_ff ss_en_cap_ff
.endc
.end
