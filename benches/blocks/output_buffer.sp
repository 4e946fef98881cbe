output_buffer testbench: tank sine through 50 Ohm, clk_cmos into the gate, first tspc_stage and wire
.include $ROOT/ip/output_buffer.spice

.param freq=6.4g amp=0.55 rsource=50

* supply and bias
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias 0 ibias 20u

* tank stand-in, sensed at the pins
Vtp source_p 0 sin({0.57*vdd} {amp} {freq})
Vtn source_n 0 sin({0.57*vdd} {-amp} {freq})
Rtp source_p sense_p {rsource}
Rtn source_n sense_n {rsource}
Vsp sense_p tank_p 0
Vsn sense_n tank_n 0

* block and loads: first tspc_stage, clock_gate, wire
Xdut tank_p tank_n ibias clk_cmos vdd vss output_buffer
XLtspc clk_cmos vss cap_cmim w=3.75u l=3.75u
XLgate clk_cmos vss cap_cmim w=7u l=7u
XLwire clk_cmos vss cparasitic c=10f

.option method=trap
.csparam supply={vdd}
.control
let half = supply / 2
let low = 0.1 * supply
let high = 0.9 * supply
let level20 = 0.2 * supply
let level80 = 0.8 * supply

* cases: 6.4 GHz at 0.55 and 0.3 V, then 7.1 GHz
foreach case 1 2 3 4
  if $case = 1
    let f = 6.4e9
    let a = 0.55
    set tag = f6400_a550
  end
  if $case = 2
    let f = 6.4e9
    let a = 0.3
    set tag = f6400_a300
  end
  if $case = 3
    let f = 7.1e9
    let a = 0.55
    set tag = f7100_a550
  end
  if $case = 4
    let f = 7.1e9
    let a = 0.3
    set tag = f7100_a300
  end
  alterparam freq = $&f
  alterparam amp = $&a
  reset
  let period = 1 / f
  let step = period / 100

  * Measure only after 25 ns, because the AC-coupled driver and output
  * inverter settle their bias with time constants of 10 to 15 ns.
  let start = 25e-9
  let stop = start + 11 * period
  echo "running $tag"
  tran $&step $&stop 0 $&step

  * eight cycles of clk_cmos: high time, worst extremes
  let high_time = 0
  let top = 2 * supply
  let bottom = -supply
  let cycle = 1
  meas tran first_rise when v(clk_cmos)=$&half rise=1 td=$&start
  let edge = first_rise
  while cycle <= 8
    meas tran next_fall when v(clk_cmos)=$&half fall=1 td=$&edge
    meas tran next_rise when v(clk_cmos)=$&half rise=1 td=$&next_fall
    meas tran peak max v(clk_cmos) from=$&edge to=$&next_rise
    meas tran valley min v(clk_cmos) from=$&edge to=$&next_rise
    let high_time = high_time + next_fall - edge
    if peak < top
      let top = peak
    end
    if valley > bottom
      let bottom = valley
    end
    let edge = next_rise
    let cycle = cycle + 1
  end
  let measured_period = (edge - first_rise) / 8
  let duty_pct = 100 * high_time / (edge - first_rise)

  * 20 to 80 percent edges of the last cycle
  meas tran rise_start when v(clk_cmos)=$&level20 rise=1 td=$&next_fall
  meas tran rise_end when v(clk_cmos)=$&level80 rise=1 td=$&next_fall
  meas tran fall_start when v(clk_cmos)=$&level80 fall=1 td=$&first_rise
  meas tran fall_end when v(clk_cmos)=$&level20 fall=1 td=$&first_rise

  * delay from the tank crossing
  let tank = v(tank_p) - v(tank_n)
  meas tran cross when tank=0 rise=1 td=$&start
  let delay = first_rise - cross
  let delay = delay - period * floor(delay / period)

  * supply current
  meas tran supply_current avg i(vdd) from=$&first_rise to=$&edge

  * pin admittance at tank_p from its fundamental
  let phase = 2 * pi * f * time
  let pin_current = i(vsp)
  let vc = v(tank_p) * cos(phase)
  let vs = v(tank_p) * sin(phase)
  let ic = pin_current * cos(phase)
  let is = pin_current * sin(phase)
  let window_end = start + 8 * period
  meas tran vc_int integ vc from=$&start to=$&window_end
  meas tran vs_int integ vs from=$&start to=$&window_end
  meas tran ic_int integ ic from=$&start to=$&window_end
  meas tran is_int integ is from=$&start to=$&window_end
  let magnitude = vc_int^2 + vs_int^2
  let conductance = (ic_int * vc_int + is_int * vs_int) / magnitude
  let susceptance = (ic_int * vs_int - is_int * vc_int) / magnitude

  let period_ps = measured_period * 1e12
  let high_pct = 100 * top / supply
  let low_pct = 100 * bottom / supply
  let rise_ps = (rise_end - rise_start) * 1e12
  let fall_ps = (fall_end - fall_start) * 1e12
  let delay_ps = delay * 1e12
  let supply_ma = -supply_current * 1e3
  let power_mw = supply_ma * supply
  let cin_ff = 1e15 * susceptance / (2 * pi * f)
  let rin_kohm = 1e-3 / conductance
  echo "period_ps_$tag = $&period_ps"
  echo "duty_pct_$tag = $&duty_pct"
  echo "high_pct_$tag = $&high_pct"
  echo "low_pct_$tag = $&low_pct"
  echo "rise_ps_$tag = $&rise_ps"
  echo "fall_ps_$tag = $&fall_ps"
  echo "delay_ps_$tag = $&delay_ps"
  echo "supply_ma_$tag = $&supply_ma"
  echo "power_mw_$tag = $&power_mw"
  echo "cin_ff_$tag = $&cin_ff"
  echo "rin_kohm_$tag = $&rin_kohm"
end
quit
.endc
.end
