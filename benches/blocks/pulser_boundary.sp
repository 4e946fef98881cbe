pulser testbench, div800 phases over a whole period and around the selection threshold
.include $ROOT/ip/pulser.spice
.include $STDCELL
.option method=trap

.param phase=0 tref=5n thigh=4.1n tdiv=1.25n edge=30p

* supplies, the pulser on its own source
Vdd vdd 0 {vdd}
Vss vss 0 0
Vsup vddp 0 {vdd}

* ref rises at 1 ns, div800 rises phase later, enable on for four cycles
Vref ref_src 0 pulse({vdd} 0 1n {edge} {edge} {thigh-edge} {tref})
Vdiv div_src 0 pulse({vdd} 0 {1n-tdiv+phase} {edge} {edge} {tdiv/2-edge} {tdiv})
Ven en_src 0 pwl(0 0 5n 0 {5n+edge} {vdd} 24.5n {vdd} {24.5n+edge} 0)

* kit drivers
Xref_drv ref ref_src vdd vss sg13g2_inv_1
Xdiv_drv div800 div_src vdd vss sg13g2_inv_1
Xen_drv ss_en en_src vdd vss sg13g2_buf_1

* pulser into the pump switch gates
Xdut ref div800 ss_en pulse pulse_b vddp vss pulser
Cpulse pulse vss 10f
Cpulse_b pulse_b vss 10f

.control
define total(x) mean(x)*length(x)
let missing_long = 0
let extra_long = 0
let missing_short = 0
let extra_short = 0
let delay_min_long = 1
let delay_max_long = 0
let delay_min_short = 1
let delay_max_short = 0
let margin_min = 1
let clear_after_min = 1
let clear_before_min = 1
let release_min = 1
let missing_near = 0
let extra_near = 0
let own_worst = 0

* hold ref high for 4.1 ns, then low for 4.1 ns
foreach long 1 0
  if $long = 1
    alterparam thigh=4.1n
  else
    alterparam thigh=0.9n
  end

  foreach offset 0 0.125n 0.25n 0.375n 0.5n 0.625n 0.75n 0.875n 1n 1.125n
    alterparam phase=$offset
    reset
    tran 2p 30n 0 6.25p
    let vsupply = v(vdd)[0]
    let half = 0.5*vsupply
    let low = 0.2*vsupply

    * find crossing times at half supply, 1 s where none
    let last = length(time) - 1
    let ta = time[0,last-1]
    let tb = time[1,last]
    let wave_ref = v(ref)
    let wave_pulse = v(pulse)
    let wave_clock = v(xdut.clock)
    let wave_arm = v(xdut.arm)
    let wave_clear = v(xdut.clear_b)
    foreach node ref pulse clock arm clear
      let wave = wave_$node
      let ya = wave[0,last-1]
      let yb = wave[1,last]
      let up = (ya lt half)*(yb ge half)
      let down = (ya ge half)*(yb lt half)
      let cross = ta + (half - ya)/(yb - ya + 1 - up - down)*(tb - ta)
      let rise_$node = up*cross + (1 - up)
      let fall_$node = down*cross + (1 - down)
    end

    * mark pulse starts near the rail, to count runt pulses too
    let ya = wave_pulse[0,last-1]
    let yb = wave_pulse[1,last]
    let runt = ta*(ya lt low)*(yb ge low) + 1 - (ya lt low)*(yb ge low)

    * count pulses in each reference cycle
    let missing = 0
    let extra = 0
    foreach start 6n 11n 16n 21n
      let ref_rise = vecmin(rise_ref + (rise_ref lt $start - 0.1n))
      let ref_next = vecmin(rise_ref + (rise_ref lt ref_rise + 0.1n))
      let count = floor(total((runt ge ref_rise)*(runt lt ref_next)) + 0.5)
      let found = count gt 0
      let missing = missing + (count lt 1)
      let extra = extra + (count gt 1)*(count - 1)

      * measure the pulse delay and its end against ref
      let pulse_rise = vecmin(rise_pulse + (rise_pulse lt ref_rise))
      let pulse_fall = vecmin(fall_pulse + (fall_pulse lt pulse_rise))
      let ref_fall = vecmin(fall_ref + (fall_ref lt ref_rise))
      let delay = pulse_rise - ref_rise
      let margin = ref_fall - pulse_fall
      let delay_low = found*delay + (1 - found)
      let delay_high = found*delay
      let margin = found*margin + (1 - found)

      * time the arm clear against the sampling edges around it
      let arm_fall = vecmin(fall_arm + (fall_arm lt ref_rise))
      let sample = vecmax(rise_clock*(rise_clock lt arm_fall))
      let next_sample = vecmin(rise_clock + (rise_clock lt arm_fall))
      let release = vecmin(rise_clear + (rise_clear lt arm_fall))
      let clear_after = found*(arm_fall - sample) + (1 - found)
      let clear_before = found*(next_sample - arm_fall) + (1 - found)
      let release_lead = found*(ref_next - release) + (1 - found)
      echo "ref long $long phase $offset cycle $start: pulses $&count delay $&delay end before ref fall $&margin clear $&clear_after after and $&clear_before before sampling, released $&release_lead before ref"

      if $long = 1
        if delay_low < delay_min_long
          let delay_min_long = delay_low
        end
        if delay_high > delay_max_long
          let delay_max_long = delay_high
        end
        if margin < margin_min
          let margin_min = margin
        end
      else
        if delay_low < delay_min_short
          let delay_min_short = delay_low
        end
        if delay_high > delay_max_short
          let delay_max_short = delay_high
        end
      end
      if clear_after < clear_after_min
        let clear_after_min = clear_after
      end
      if clear_before < clear_before_min
        let clear_before_min = clear_before
      end
      if release_lead < release_min
        let release_min = release_lead
      end
    end
    echo "ref long $long phase $offset simulated: $&missing missing, $&extra extra"

    if $long = 1
      let missing_long = missing_long + missing
      let extra_long = extra_long + extra
    else
      let missing_short = missing_short + missing
      let extra_short = extra_short + extra
    end
  end
end

* sweep across the selection threshold with ref high for 4.1 ns
alterparam thigh=4.1n
foreach offset 0.65n 0.675n 0.7n 0.725n 0.75n 0.775n 0.8n 0.825n 0.85n 0.875n 0.9n 0.925n 0.95n 0.975n 1n 1.025n 1.05n
  alterparam phase=$offset
  reset
  tran 2p 17n 0 6.25p
  let vsupply = v(vdd)[0]
  let half = 0.5*vsupply
  let low = 0.2*vsupply
  let last = length(time) - 1
  let ta = time[0,last-1]
  let tb = time[1,last]
  let wave_ref = v(ref)
  let wave_pulse = v(pulse)
  let wave_div = v(div800)
  foreach node ref pulse div
    let wave = wave_$node
    let ya = wave[0,last-1]
    let yb = wave[1,last]
    let up = (ya lt half)*(yb ge half)
    let down = (ya ge half)*(yb lt half)
    let cross = ta + (half - ya)/(yb - ya + 1 - up - down)*(tb - ta)
    let rise_$node = up*cross + (1 - up)
    let fall_$node = down*cross + (1 - down)
  end
  let ya = wave_pulse[0,last-1]
  let yb = wave_pulse[1,last]
  let runt = ta*(ya lt low)*(yb ge low) + 1 - (ya lt low)*(yb ge low)

  * compare the width with the div800 high phase it passes
  foreach start 6n 11n
    let ref_rise = vecmin(rise_ref + (rise_ref lt $start - 0.1n))
    let ref_next = vecmin(rise_ref + (rise_ref lt ref_rise + 0.1n))
    let count = floor(total((runt ge ref_rise)*(runt lt ref_next)) + 0.5)
    let found = count gt 0
    let missing_near = missing_near + (count lt 1)
    let extra_near = extra_near + (count gt 1)*(count - 1)
    let pulse_rise = vecmin(rise_pulse + (rise_pulse lt ref_rise))
    let pulse_fall = vecmin(fall_pulse + (fall_pulse lt pulse_rise))
    let div_rise = vecmax(rise_div*(rise_div lt pulse_rise))
    let div_fall = vecmin(fall_div + (fall_div lt div_rise))
    let ref_fall = vecmin(fall_ref + (fall_ref lt ref_rise))
    let own = found*(pulse_fall - pulse_rise - (div_fall - div_rise))
    let delay = pulse_rise - ref_rise
    let margin = found*(ref_fall - pulse_fall) + (1 - found)
    echo "near threshold phase $offset cycle $start: pulses $&count delay $&delay end before ref fall $&margin width error $&own"
    if abs(own) > abs(own_worst)
      let own_worst = own
    end
    if found*delay > delay_max_long
      let delay_max_long = found*delay
    end
    if margin < margin_min
      let margin_min = margin
    end
  end
end

* print figures
setplot const
let pulses_missing = missing_long + missing_short + missing_near
let pulses_extra = extra_long + extra_short + extra_near
let delay_min_long_ns = delay_min_long*1e9
let delay_max_long_ns = delay_max_long*1e9
let delay_min_short_ns = delay_min_short*1e9
let delay_max_short_ns = delay_max_short*1e9
let end_before_ref_fall_ns = margin_min*1e9

* The delay grows with the phase by one div800 period and then drops, so the latest phase just
* misses the earliest by a period.
let delay_worst_ns = (delay_min_long + 1.25n)*1e9
let clear_after_sample_ps = clear_after_min*1e12
let clear_before_next_sample_ps = clear_before_min*1e12
let release_before_ref_ns = release_min*1e9
let threshold_width_error_ps = own_worst*1e12
print pulses_missing pulses_extra missing_long extra_long missing_short extra_short missing_near extra_near
print delay_min_long_ns delay_max_long_ns delay_worst_ns delay_min_short_ns delay_max_short_ns end_before_ref_fall_ns
print clear_after_sample_ps clear_before_next_sample_ps release_before_ref_ns threshold_width_error_ps
.endc
.end
