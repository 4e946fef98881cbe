clock_gate sign-off testbench: out_en edges at 16 phases of the 6.4 GHz output
.include $ROOT/ip/clock_gate.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param freq=6.4g period={1/freq} steps=16 cycles=10
.param ramp=36p clock_duty=0.5

* supply
Vdd vdd 0 {vdd}
Vss vss 0 0

* Drive clk_cmos like the output buffer, with its duty held to clock_duty at
* every corner. Kit inverters from an ideal pulse give 56% duty at slow.
Vclock clock_source 0 pulse(0 {vdd} 0 {ramp} {ramp} {clock_duty*period-ramp} {period})
Rclock clock_source clk_cmos 200
XWclock clk_cmos vss cparasitic c=10f
XCdivider clk_cmos vss cap_cmim w=2.3u l=2.3u

* The enable repeats every ten cycles plus a sixteenth of a period, so its
* rising and falling edges step through 16 phases of the output.
Ven enable_source 0 pulse(0 {vdd} 1.2n 30p 30p {cycles*period/2} {(cycles+1/steps)*period})
Xenable out_en enable_source vdd vss sg13g2_buf_1

* reset for the first 0.5 ns
Vreset reset_source 0 pwl(0 {vdd} 0.5n {vdd} 0.53n 0)
Xreset reset reset_source vdd vss sg13g2_buf_1

* block and load
Xdut clk_cmos out_en reset out vdd vss clock_gate
Xload out vss cap_cmim w=8.2u l=8.2u

.option method=trap
.csparam supply={vdd} period={period} steps={steps} cycles={cycles}
.control
let stop = 1.2n + (steps * (cycles + 1 / steps) + 2) * period
tran 0.78125p $&stop 0 0.78125p

* count rising edges of out from the samples
echo "counting output edges"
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
echo "found $&edge_total complete pulses"

* measure every high pulse and the low gap after it
let shortest_high = 1
let shortest_low = 1
let bursts = 0
let checked = 0
let k = 1
while k <= edge_total
  let rise_time = -1
  let fall_time = -1
  meas tran rise_time when v(out)=$&half rise=$&k
  meas tran fall_time when v(out)=$&half fall=$&k
  if rise_time < 0 or fall_time <= rise_time
    echo "pulse $&k has no falling edge"
  else
    let checked = checked + 1
    let high = fall_time - rise_time
    if high < shortest_high
      let shortest_high = high
    end
  end
  if k < edge_total
    let next_rise = -1
    let kk = k + 1
    meas tran next_rise when v(out)=$&half rise=$&kk
    if next_rise <= fall_time
      echo "no rising edge after pulse $&k"
    else
      let low = next_rise - fall_time
      if low > 1.5 * period
        let bursts = bursts + 1
      else
        if low < shortest_low
          let shortest_low = low
        end
      end
    end
  end
  let k = k + 1
end

* a gate that never opened, or missed bursts, fails outright
if bursts < steps - 1
  echo "gate closed only $&bursts times, expected $&steps, so the pulse figures read 0"
  let shortest_high = 0
  let shortest_low = 0
end

let min_high_pct = 100 * shortest_high / period
let min_low_pct = 100 * shortest_low / period
let min_pulse_pct = min_high_pct
if min_low_pct < min_pulse_pct
  let min_pulse_pct = min_low_pct
end
let pulses_checked = checked
let gate_closings = bursts
print pulses_checked gate_closings min_high_pct min_low_pct min_pulse_pct
quit
.endc
.end
