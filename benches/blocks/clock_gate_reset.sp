clock_gate testbench: reset during a growing oscillation with a stored open state
.include $ROOT/ip/clock_gate.spice
.include $STDCELL

.param freq=6.4g growth=0.25n held=1

* supply
Vdd vdd 0 {vdd}
Vss vss 0 0

* The clock grows from 1 mV like the starting oscillator and passes kit inverters.
Bclock clock_source 0 v = {vdd/2} + min({vdd/2}, 1m * exp(time / {growth})) * sin(2 * pi * {freq} * time)
Xclock1 clock_mid clock_source vdd vss sg13g2_inv_4
Xclock2 clk_cmos clock_mid vdd vss sg13g2_inv_8
XWclock clk_cmos vss cparasitic c=10f

* out_en low while the logic is in reset, high from 4 ns
Ven enable_source 0 pwl(0 0 4n 0 4.03n {vdd})
Xenable out_en enable_source vdd vss sg13g2_buf_1

* reset held until 3 ns when held=1, never asserted when held=0
Vreset reset_source 0 pwl(0 {held*vdd} 3n {held*vdd} 3.03n 0)
Xreset reset reset_source vdd vss sg13g2_buf_1

* block and load
Xdut clk_cmos out_en reset out open vdd vss clock_gate
Xload out vss cap_cmim w=8.2u l=8.2u

* stored open state at power-up
.ic v(xdut.gate_x)={vdd} v(xdut.second_q)=0 v(xdut.first_q)={vdd}

.option method=trap
.csparam supply={vdd}
.control
foreach case 0 1
  alterparam held=$case
  reset
  echo "running with reset held = $case"
  tran 0.78125p 5.5n 0 0.78125p
  meas tran peak max v(out) from=0 to=4.2n
  let half = supply / 2
  * An output that never opens after out_en reads -1 ns.
  let opened = -1e-9
  let late = v(out) gt half
  let points = length(late)
  let times = time
  let index = points - 1
  while index > 0
    if late[index] > late[index - 1]
      if times[index] > 4n
        let opened = times[index]
      end
    end
    let index = index - 1
  end
  if $case = 1
    let out_peak_reset_v = peak
    let opened_after_reset_ns = opened * 1e9
    print out_peak_reset_v opened_after_reset_ns
  else
    let out_peak_no_reset_v = peak
    print out_peak_no_reset_v
  end
end
quit
.endc
.end
