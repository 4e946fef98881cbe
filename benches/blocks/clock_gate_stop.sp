clock_gate testbench: clock dying after en falls, with and without the enable ordering
.include $ROOT/ip/clock_gate.spice
.include $STDCELL

.param freq=6.4g period={1/freq} stop_time=3n decay=0.5n offset=30m
.param enable_fall=10n reset_rise=10n

* supply
Vdd vdd 0 {vdd}
Vss vss 0 0

* After stop_time the clock decays like the unpowered tank (Q of 10) and its
* common mode drifts, so the kit inverters give narrowing pulses.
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
.csparam supply={vdd} period={period}
.control
* case 1: out_en stays high; case 2: reset rises with the stop;
* case 3: out_en falls 1 ns (six cycles) before the stop
foreach case 1 2 3
  if $case = 2
    alterparam reset_rise=3n
  end
  if $case = 3
    alterparam reset_rise=10n
    alterparam enable_fall=2n
  end
  reset
  echo "running case $case"
  tran 0.78125p 5n 0 0.78125p

  * shortest pulse of out after the gate has opened
  let half = supply / 2
  let above = v(out) gt half
  let points = length(above)
  let rising = above[1, points - 1] gt above[0, points - 2]
  let falling = above[1, points - 1] lt above[0, points - 2]
  let edge_total = floor(mean(rising) * (points - 1) + 0.5)
  let fall_total = floor(mean(falling) * (points - 1) + 0.5)
  if fall_total < edge_total
    let edge_total = fall_total
  end
  let shortest = 1
  let k = 1
  while k <= edge_total
    meas tran rise_time when v(out)=$&half rise=$&k
    let fall_time = rise_time
    meas tran fall_time when v(out)=$&half fall=$&k
    if fall_time > rise_time
      if (fall_time - rise_time) < shortest
        let shortest = fall_time - rise_time
      end
    end
    let k = k + 1
  end
  * no pulse at all reads 0, a failing value
  if edge_total < 1
    let shortest = 0
  end
  let shortest_pct = 100 * shortest / period
  echo "case $case: $&edge_total pulses, shortest $&shortest_pct %"
  if $case = 1
    echo "stop_no_order_pct = $&shortest_pct"
  end
  if $case = 2
    echo "stop_reset_pct = $&shortest_pct"
  end
  if $case = 3
    echo "stop_ordered_pct = $&shortest_pct"
  end
end
quit
.endc
.end
