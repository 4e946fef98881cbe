clock_gate sign-off testbench: out_en, en and gate_reset at 16 phases of the output, clock from the output buffer
.include $ROOT/ip/clock_gate.spice
.include $ROOT/ip/output_buffer.spice
.include $ROOT/ip/bias.spice
.include $ROOT/ip/tspc_stage.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param freq=6.4g period={1/freq} growth=0.25n decay=0.5n swing=0.55 source=150
.param step=3.125p stop=174.70898n first_enable=25n power_start=51.85625n
.param expected_closings=48 expected_drops=17

* supplies, the gate on its own
Vdd vdd 0 {vdd}
Vgate vdd_gate 0 {vdd}
Vss vss 0 0

* logic stand-ins through kit buffers
* Each case repeats every whole number of cycles plus a sixteenth of a period,
* so its edges step through 16 phases of the output. In order: start-up with a
* stored open state, 22 ns for the buffer's coupling to settle, out_en edges,
* gate_reset with en high, gate_reset with en and keep_on falling at once (each
* followed by a restart), and the ordered shut-down (out_en, gate_reset 20 ns
* later, then keep_on).
Ven en_source 0 pwl(
+ 0.00p 0 100.00p 0 130.00p {vdd} 88812.50p {vdd} 88842.50p 0 90312.27p 0 90342.27p {vdd}
+ 92572.27p {vdd} 92602.27p 0 94072.03p 0 94102.03p {vdd} 96332.03p {vdd} 96362.03p 0 97831.80p 0
+ 97861.80p {vdd} 100091.80p {vdd} 100121.80p 0 101591.56p 0 101621.56p {vdd} 103851.56p {vdd}
+ 103881.56p 0 105351.33p 0 105381.33p {vdd} 107611.33p {vdd} 107641.33p 0 109111.09p 0
+ 109141.09p {vdd} 111371.09p {vdd} 111401.09p 0 112870.86p 0 112900.86p {vdd} 115130.86p {vdd}
+ 115160.86p 0 116630.62p 0 116660.62p {vdd} 118890.62p {vdd} 118920.62p 0 120390.39p 0
+ 120420.39p {vdd} 122650.39p {vdd} 122680.39p 0 124150.16p 0 124180.16p {vdd} 126410.16p {vdd}
+ 126440.16p 0 127909.92p 0 127939.92p {vdd} 130169.92p {vdd} 130199.92p 0 131669.69p 0
+ 131699.69p {vdd} 133929.69p {vdd} 133959.69p 0 135429.45p 0 135459.45p {vdd} 137689.45p {vdd}
+ 137719.45p 0 139189.22p 0 139219.22p {vdd} 141449.22p {vdd} 141479.22p 0 142948.98p 0
+ 142978.98p {vdd} 145208.98p {vdd} 145238.98p 0 148708.98p 0 148738.98p {vdd} 151208.98p {vdd}
+ 151238.98p 0)
Vkeep_on keep_on_source 0 pwl(
+ 0.00p 0 3000.00p 0 3030.00p {vdd} 88812.50p {vdd} 88842.50p 0 90412.27p 0 90442.27p {vdd}
+ 92572.27p {vdd} 92602.27p 0 94172.03p 0 94202.03p {vdd} 96332.03p {vdd} 96362.03p 0 97931.80p 0
+ 97961.80p {vdd} 100091.80p {vdd} 100121.80p 0 101691.56p 0 101721.56p {vdd} 103851.56p {vdd}
+ 103881.56p 0 105451.33p 0 105481.33p {vdd} 107611.33p {vdd} 107641.33p 0 109211.09p 0
+ 109241.09p {vdd} 111371.09p {vdd} 111401.09p 0 112970.86p 0 113000.86p {vdd} 115130.86p {vdd}
+ 115160.86p 0 116730.62p 0 116760.62p {vdd} 118890.62p {vdd} 118920.62p 0 120490.39p 0
+ 120520.39p {vdd} 122650.39p {vdd} 122680.39p 0 124250.16p 0 124280.16p {vdd} 126410.16p {vdd}
+ 126440.16p 0 128009.92p 0 128039.92p {vdd} 130169.92p {vdd} 130199.92p 0 131769.69p 0
+ 131799.69p {vdd} 133929.69p {vdd} 133959.69p 0 135529.45p 0 135559.45p {vdd} 137689.45p {vdd}
+ 137719.45p 0 139289.22p 0 139319.22p {vdd} 141449.22p {vdd} 141479.22p 0 143048.98p 0
+ 143078.98p {vdd} 145208.98p {vdd} 145238.98p 0 148808.98p 0 148838.98p {vdd} 172708.98p {vdd}
+ 172738.98p 0)
Vout_en out_en_source 0 pwl(
+ 0.00p 0 25000.00p 0 25030.00p {vdd} 25781.25p {vdd} 25811.25p 0 26572.27p 0 26602.27p {vdd}
+ 27353.52p {vdd} 27383.52p 0 28144.53p 0 28174.53p {vdd} 28925.78p {vdd} 28955.78p 0 29716.80p 0
+ 29746.80p {vdd} 30498.05p {vdd} 30528.05p 0 31289.06p 0 31319.06p {vdd} 32070.31p {vdd}
+ 32100.31p 0 32861.33p 0 32891.33p {vdd} 33642.58p {vdd} 33672.58p 0 34433.59p 0 34463.59p {vdd}
+ 35214.84p {vdd} 35244.84p 0 36005.86p 0 36035.86p {vdd} 36787.11p {vdd} 36817.11p 0 37578.12p 0
+ 37608.12p {vdd} 38359.38p {vdd} 38389.38p 0 39150.39p 0 39180.39p {vdd} 39931.64p {vdd}
+ 39961.64p 0 40722.66p 0 40752.66p {vdd} 41503.91p {vdd} 41533.91p 0 42294.92p 0 42324.92p {vdd}
+ 43076.17p {vdd} 43106.17p 0 43867.19p 0 43897.19p {vdd} 44648.44p {vdd} 44678.44p 0 45439.45p 0
+ 45469.45p {vdd} 46220.70p {vdd} 46250.70p 0 47011.72p 0 47041.72p {vdd} 47792.97p {vdd}
+ 47822.97p 0 48583.98p 0 48613.98p {vdd} 49365.23p {vdd} 49395.23p 0 50656.25p 0 50686.25p {vdd}
+ 88812.50p {vdd} 88842.50p 0 90612.27p 0 90642.27p {vdd} 92572.27p {vdd} 92602.27p 0 94372.03p 0
+ 94402.03p {vdd} 96332.03p {vdd} 96362.03p 0 98131.80p 0 98161.80p {vdd} 100091.80p {vdd}
+ 100121.80p 0 101891.56p 0 101921.56p {vdd} 103851.56p {vdd} 103881.56p 0 105651.33p 0
+ 105681.33p {vdd} 107611.33p {vdd} 107641.33p 0 109411.09p 0 109441.09p {vdd} 111371.09p {vdd}
+ 111401.09p 0 113170.86p 0 113200.86p {vdd} 115130.86p {vdd} 115160.86p 0 116930.62p 0
+ 116960.62p {vdd} 118890.62p {vdd} 118920.62p 0 120690.39p 0 120720.39p {vdd} 122650.39p {vdd}
+ 122680.39p 0 124450.16p 0 124480.16p {vdd} 126410.16p {vdd} 126440.16p 0 128209.92p 0
+ 128239.92p {vdd} 130169.92p {vdd} 130199.92p 0 131969.69p 0 131999.69p {vdd} 133929.69p {vdd}
+ 133959.69p 0 135729.45p 0 135759.45p {vdd} 137689.45p {vdd} 137719.45p 0 139489.22p 0
+ 139519.22p {vdd} 141449.22p {vdd} 141479.22p 0 143248.98p 0 143278.98p {vdd} 145208.98p {vdd}
+ 145238.98p 0 149008.98p 0 149038.98p {vdd} 151708.98p {vdd} 151738.98p 0)
Vgate_reset gate_reset_source 0 pwl(
+ 0.00p {vdd} 3000.00p {vdd} 3030.00p 0 52656.25p 0 52686.25p {vdd} 53593.75p {vdd} 53623.75p 0
+ 54853.52p 0 54883.52p {vdd} 55791.02p {vdd} 55821.02p 0 57050.78p 0 57080.78p {vdd}
+ 57988.28p {vdd} 58018.28p 0 59248.05p 0 59278.05p {vdd} 60185.55p {vdd} 60215.55p 0 61445.31p 0
+ 61475.31p {vdd} 62382.81p {vdd} 62412.81p 0 63642.58p 0 63672.58p {vdd} 64580.08p {vdd}
+ 64610.08p 0 65839.84p 0 65869.84p {vdd} 66777.34p {vdd} 66807.34p 0 68037.11p 0 68067.11p {vdd}
+ 68974.61p {vdd} 69004.61p 0 70234.38p 0 70264.38p {vdd} 71171.88p {vdd} 71201.88p 0 72431.64p 0
+ 72461.64p {vdd} 73369.14p {vdd} 73399.14p 0 74628.91p 0 74658.91p {vdd} 75566.41p {vdd}
+ 75596.41p 0 76826.17p 0 76856.17p {vdd} 77763.67p {vdd} 77793.67p 0 79023.44p 0 79053.44p {vdd}
+ 79960.94p {vdd} 79990.94p 0 81220.70p 0 81250.70p {vdd} 82158.20p {vdd} 82188.20p 0 83417.97p 0
+ 83447.97p {vdd} 84355.47p {vdd} 84385.47p 0 85615.23p 0 85645.23p {vdd} 86552.73p {vdd}
+ 86582.73p 0 88812.50p 0 88842.50p {vdd} 90412.27p {vdd} 90442.27p 0 92572.27p 0 92602.27p {vdd}
+ 94172.03p {vdd} 94202.03p 0 96332.03p 0 96362.03p {vdd} 97931.80p {vdd} 97961.80p 0 100091.80p 0
+ 100121.80p {vdd} 101691.56p {vdd} 101721.56p 0 103851.56p 0 103881.56p {vdd} 105451.33p {vdd}
+ 105481.33p 0 107611.33p 0 107641.33p {vdd} 109211.09p {vdd} 109241.09p 0 111371.09p 0
+ 111401.09p {vdd} 112970.86p {vdd} 113000.86p 0 115130.86p 0 115160.86p {vdd} 116730.62p {vdd}
+ 116760.62p 0 118890.62p 0 118920.62p {vdd} 120490.39p {vdd} 120520.39p 0 122650.39p 0
+ 122680.39p {vdd} 124250.16p {vdd} 124280.16p 0 126410.16p 0 126440.16p {vdd} 128009.92p {vdd}
+ 128039.92p 0 130169.92p 0 130199.92p {vdd} 131769.69p {vdd} 131799.69p 0 133929.69p 0
+ 133959.69p {vdd} 135529.45p {vdd} 135559.45p 0 137689.45p 0 137719.45p {vdd} 139289.22p {vdd}
+ 139319.22p 0 141449.22p 0 141479.22p {vdd} 143048.98p {vdd} 143078.98p 0 145208.98p 0
+ 145238.98p {vdd} 148808.98p {vdd} 148838.98p 0 171708.98p 0 171738.98p {vdd})
Vtank_hold tank_hold_source 0 pwl(
+ 0.00p 0 85812.50p 0 85842.50p {vdd} 147708.98p {vdd} 147738.98p 0)
Xen en en_source vdd vss sg13g2_buf_1
Xkeep keep_on keep_on_source vdd vss sg13g2_buf_1
Xout_en out_en out_en_source vdd vss sg13g2_buf_1
Xreset gate_reset gate_reset_source vdd vss sg13g2_buf_1
Xtank_hold tank_hold tank_hold_source vdd vss sg13g2_buf_1

* power enable as in the top level
Xjoin power en keep_on open vdd vss sg13g2_or3_1

* bias for the output buffer
* The bias block and the buffer stay powered, and only the tank stops, so each
* restart leaves out the start-up of the bias and of the buffer's coupling.
Vbias_en bias_en 0 {vdd}
Vpreset preset 0 0
Xbias bias_en preset ibias_vco ibias_buffer ibias_ss ibias_helper vmid vb_xo vdd vss bias

* tank stand-in
* The swing grows from 1 mV with the oscillator's start-up time once power is
* on, and decays with the tank's Q of 10 once power is off. Through the resets
* without en the bench keeps the tank running (tank_hold), so each reopening
* sees the buffer's settled duty. The ordered shut-down and the last of those
* resets let the clock die.
Cenvelope envelope 0 1p
Benvelope 0 envelope i = 1p * (v(power) > {vdd/2} || v(tank_hold) > {vdd/2} ? max(v(envelope), 1m) * (1 - v(envelope)) / {growth} : -v(envelope) / {decay})
Btank_p source_p 0 v = {0.57*vdd} + {swing} * v(envelope) * sin(2 * pi * {freq} * time)
Btank_n source_n 0 v = {0.57*vdd} - {swing} * v(envelope) * sin(2 * pi * {freq} * time)
Rtank_p source_p tank_p {source}
Rtank_n source_n tank_n {source}

* output buffer with the divider's first two stages on clk_cmos
Xbuffer tank_p tank_n ibias_buffer clk_cmos vdd vss output_buffer
Xstage1 clk_cmos d3200 vdd vss tspc_stage s=1
Xstage2 d3200 d1600 vdd vss tspc_stage s=0.7
XWclock clk_cmos vss cparasitic c=10f
XWstage d3200 vss cparasitic c=2f

* block and load
Xdut clk_cmos out_en gate_reset out open vdd_gate vss clock_gate
Xload out vss cap_cmim w=8.2u l=8.2u

* stored open state at power-up
.ic v(envelope)=0 v(xdut.gate_x)={vdd} v(xdut.second_q)=0 v(xdut.first_q)={vdd}

.option method=trap
.csparam supply={vdd} period={period} stop={stop} step={step} first_enable={first_enable}
+ power_start={power_start} expected_closings={expected_closings} expected_drops={expected_drops}
.control
save v(out) v(clk_cmos) v(power) i(vgate) v(out_en)
tran $&step $&stop 0 $&step
rusage time
let half = supply / 2

* count the output pulses from the samples
echo "counting output edges"
let above = v(out) gt half
let points = length(above)
let rising = above[1, points - 1] gt above[0, points - 2]
let falling = above[1, points - 1] lt above[0, points - 2]
let edge_total = floor(mean(rising) * (points - 1) + 0.5)
let fall_total = floor(mean(falling) * (points - 1) + 0.5)

* an output that starts high has one extra falling edge before the first pulse
let start_high = above[0]
let fall_total = fall_total - start_high
if fall_total < edge_total
  let edge_total = fall_total
end
echo "found $&edge_total complete pulses"

* no pulse may pass before out_en first rises
let first_pulse = 0
if edge_total > 0
  meas tran first_pulse when v(out)=$&half rise=1
end
let early_pulses = 0
if first_pulse < first_enable
  let early_pulses = 1
end

* every high pulse and the low gap after it
let shortest_high = 1
let shortest_low = 1
let bursts = 0
let checked = 0
let k = 1
while k <= edge_total
  let rise_time = -1
  let fall_time = -1
  meas tran rise_time when v(out)=$&half rise=$&k
  let kf = k + start_high
  meas tran fall_time when v(out)=$&half fall=$&kf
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

* power enable drops after start-up, one for each shut-down
let power_high = v(power) gt half
let power_points = length(power_high)
let power_falling = power_high[0, power_points - 2] gt power_high[1, power_points - 1]
let power_times = time
let power_late = power_times[1, power_points - 1] gt 1n
let power_falling = power_falling * power_late
let power_drops = floor(mean(power_falling) * (power_points - 1) + 0.5)

* clock duty and gate supply over eight open cycles
let window_end = power_start + 8 * period
meas tran clock_start when v(clk_cmos)=$&half rise=1 td=$&power_start
meas tran clock_fall when v(clk_cmos)=$&half fall=1 td=$&clock_start
meas tran clock_next when v(clk_cmos)=$&half rise=1 td=$&clock_fall
meas tran gate_current avg i(vgate) from=$&power_start to=$&window_end
let clock_duty_pct = 100 * (clock_fall - clock_start) / (clock_next - clock_start)
let gate_power_mw = -1e3 * gate_current * supply

* a pulse before out_en, a missed closing or a missed power drop fails outright
let gate_closings = bursts
let pulses_checked = checked
if early_pulses > 0 or gate_closings <> expected_closings or power_drops <> expected_drops
  echo "gate closed $&gate_closings times against $&expected_closings, power dropped $&power_drops times against $&expected_drops, early pulses $&early_pulses, so the pulse figures read 0"
  let shortest_high = 0
  let shortest_low = 0
end
let min_high_pct = 100 * shortest_high / period
let min_low_pct = 100 * shortest_low / period
let min_pulse_pct = min_high_pct
if min_low_pct < min_pulse_pct
  let min_pulse_pct = min_low_pct
end
print pulses_checked gate_closings power_drops clock_duty_pct gate_power_mw min_high_pct min_low_pct min_pulse_pct
wrdata gate_waves.txt v(out) v(clk_cmos) v(power) v(out_en)
quit
.endc
.end
