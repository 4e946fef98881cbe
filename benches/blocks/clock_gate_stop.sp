clock_gate testbench: clock dying after en falls, with and without the enable ordering
.include $ROOT/ip/clock_gate.spice
.include $STDCELL

.param freq=6.4g period={1/freq} decay=0.5n offset=30m
.param stop_time=3.5n enable_fall=20n reset_rise=20n run_end=5.5n

* supply
Vdd vdd 0 {vdd}
Vss vss 0 0

* After stop_time the clock decays like the unpowered tank (Q of 10) and its
* common mode drifts by offset, so the kit inverters stop with clk_cmos high.
* The inv_8 cannot swing the gate's clock load at 6.4 GHz. clk_cmos stays
* within about 0.26 to 0.89 V at typical and 0.44 to 1.0 V at slow, where the
* gate gives no pulse at all.
Bclock clock_source 0 v = {vdd/2} + {offset} * (time > {stop_time}) * (1 - exp(-(time - {stop_time}) / {decay}))
+ + {vdd/2} * (time < {stop_time} ? 1 : exp(-(time - {stop_time}) / {decay})) * sin(2 * pi * {freq} * time)
Xclock1 clock_mid clock_source vdd vss sg13g2_inv_4
Xclock2 clk_cmos clock_mid vdd vss sg13g2_inv_8
XWclock clk_cmos vss cparasitic c=10f

* out_en high from 0.5 ns until enable_fall, reset from reset_rise
Ven enable_source 0 pwl(0 0 0.5n 0 0.53n {vdd} {enable_fall} {vdd} {enable_fall+30p} 0)
Xenable out_en enable_source vdd vss sg13g2_buf_1
Vreset reset_source 0 pwl(0 {vdd} 0.3n {vdd} 0.33n 0 {reset_rise} 0 {reset_rise+30p} {vdd})
Xreset reset reset_source vdd vss sg13g2_buf_1

* block and load
Xdut clk_cmos out_en reset out open vdd vss clock_gate
Xload out vss cap_cmim w=8.2u l=8.2u

.option method=trap
.csparam supply={vdd} period={period} stop_time={stop_time} run_end={run_end}
.control
* Each event comes 3.5 ns into the run, when the pulses after the gate's
* opening have settled at typical and fast. A case counts only the pulses
* that end after its own event, and reads 0 % if none ends before or after it.
* case 1: the clock dies with the gate open, no enable falls;
* case 2: reset rises as the clock starts to die;
* case 3: the logic's OFF order, out_en falls, reset rises 2 ns later and the
* clock dies 2 ns after that (the logic spaces them by 20 ns)
foreach case 1 2 3
  if $case = 1
    alterparam stop_time=3.5n
    alterparam enable_fall=20n
    alterparam reset_rise=20n
    alterparam run_end=5.5n
  end
  if $case = 2
    alterparam stop_time=3.5n
    alterparam enable_fall=20n
    alterparam reset_rise=3.5n
    alterparam run_end=5.5n
  end
  if $case = 3
    alterparam stop_time=7.5n
    alterparam enable_fall=3.5n
    alterparam reset_rise=5.5n
    alterparam run_end=9.5n
  end
  reset
  echo "running case $case"
  tran 0.78125p $&run_end 0 0.78125p
  let half = supply / 2

  * take the case's own event from its input
  let event = -1
  if $case = 1
    let event = stop_time
  end
  if $case = 2
    let reset_edge = -1
    meas tran reset_edge when v(reset)=$&half rise=1
    let event = reset_edge
  end
  if $case = 3
    let enable_edge = -1
    meas tran enable_edge when v(out_en)=$&half fall=1
    let event = enable_edge
  end
  if event <= 0
    echo "case $case: its event was not found"
    let event = run_end
  end

  * measure pulses after the event
  .include $ROOT/benches/measures/pulses_after.inc
  echo "case $case: $&pulse_count pulses end after $&event s, shortest $&shortest_pct %, out ends high $&ends_high"

  if $case = 1
    echo "stop_no_order_pct = $&shortest_pct"
    echo "stop_no_order_pulses = $&pulse_count"
    echo "stop_no_order_ends_high = $&ends_high"

    * first pulse after opening, and the clock's swing before the stop
    echo "first_pulse_pct = $&first_pct"
    let clock_low_v = 10
    let clock_high_v = -10
    meas tran clock_low_v min v(clk_cmos) from=2.5n to=3.5n
    meas tran clock_high_v max v(clk_cmos) from=2.5n to=3.5n
    if clock_high_v <= clock_low_v
      echo "the clock's swing was not found"
    end
  end
  if $case = 2
    echo "stop_reset_pct = $&shortest_pct"
    echo "stop_reset_pulses = $&pulse_count"
    echo "stop_reset_ends_high = $&ends_high"
  end
  if $case = 3
    echo "stop_ordered_pct = $&shortest_pct"
    echo "stop_ordered_pulses = $&pulse_count"
    echo "stop_ordered_ends_high = $&ends_high"
  end
end
quit
.endc
.end
