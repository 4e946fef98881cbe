clock_gate testbench: open gate at 6.4 GHz into 100 fF, power, edges, latency, first pulse, input load
.include $ROOT/ip/clock_gate.spice
.include $STDCELL

.param freq=6.4g period={1/freq} ramp=36p clock_duty=0.5 clock_ohms=200

* supply
Vdd vdd 0 {vdd}
Vss vss 0 0

* clock like the output buffer, with a sense source for the input charge
Vclock clock_source 0 pulse(0 {vdd} 0 {ramp} {ramp} {clock_duty*period-ramp} {period})
Rclock clock_source clock_drive {clock_ohms}
Vsense clock_drive clk_cmos 0
XWclock clock_drive vss cparasitic c=10f
XCdivider clock_drive vss cap_cmim w=2.3u l=2.3u

* enable rises at 1.2 ns, reset for the first 0.5 ns
Ven enable_source 0 pwl(0 0 1.2n 0 1.23n {vdd})
Xenable out_en enable_source vdd vss sg13g2_buf_1
Vreset reset_source 0 pwl(0 {vdd} 0.5n {vdd} 0.53n 0)
Xreset reset reset_source vdd vss sg13g2_buf_1

* block and load
Xdut clk_cmos out_en reset out open vdd vss clock_gate
Xload out vss cap_cmim w=8.2u l=8.2u

.option method=trap
.csparam supply={vdd} period={period}
.control
* case 1: the 200 Ohm drive, every figure
tran 0.78125p 4.4n 0 0.78125p
echo "measuring the open gate"
let half = supply / 2
let low = 0.2 * supply
let high = 0.8 * supply

* latency from out_en to the first output pulse
meas tran enable_edge when v(out_en)=$&half rise=1
meas tran first_pulse when v(out)=$&half rise=1
let latency_cycles = (first_pulse - enable_edge) / period

* first high pulse and low gap after out_en rises
let event = enable_edge
.include $ROOT/benches/measures/first_pulse.inc
let rounded_first_high_pct = first_high_pct
let rounded_first_low_pct = first_low_pct
let rounded_first_pulse_pct = first_pulse_pct

* Start the steady figures five cycles after the first pulse, because at
* slow the gate opens about 2.5 ns into the run and its first pulses are narrower.
let steady_start = first_pulse + 5 * period

* output pulses and edges in the steady state
meas tran rise1 when v(out)=$&half rise=1 td=$&steady_start
meas tran fall1 when v(out)=$&half fall=1 td=$&rise1
meas tran rise5 when v(out)=$&half rise=5 td=$&steady_start
meas tran rise_start when v(out)=$&low rise=1 td=$&steady_start
meas tran rise_end when v(out)=$&high rise=1 td=$&rise_start
meas tran fall_start when v(out)=$&high fall=1 td=$&rise_end
meas tran fall_end when v(out)=$&low fall=1 td=$&fall_start
let duty_pct = 100 * (fall1 - rise1) / period
let out_period_ps = 1e12 * (rise5 - rise1) / 4
let rise_ps = 1e12 * (rise_end - rise_start)
let fall_ps = 1e12 * (fall_end - fall_start)

* delay from clk_cmos to out, modulo one period
meas tran clock_rise when v(clk_cmos)=$&half rise=1 td=$&steady_start
let delay = rise1 - clock_rise
let delay_ps = 1e12 * (delay - period * floor(delay / period))

* supply current, gate closed and gate open, over four cycles
meas tran closed_current avg i(vdd) from=0.6n to=1.225n
meas tran open_current avg i(vdd) from=$&rise1 to=$&rise5
let closed_ma = -closed_current * 1e3
let open_ma = -open_current * 1e3
let open_power_mw = open_ma * supply

* charge into clk_cmos over one rising edge gives its input capacitance
meas tran input_edge when v(clk_cmos)=$&half rise=1 td=$&steady_start
let window_start = input_edge - period / 4
let window_end = input_edge + period / 4
meas tran input_charge integ i(vsense) from=$&window_start to=$&window_end
meas tran input_from find v(clk_cmos) at=$&window_start
meas tran input_to find v(clk_cmos) at=$&window_end
* The 200 Ohm drive swings about 0.8 V, so the charge is taken over the step it really made.
let cin_ff = 1e15 * input_charge / (input_to - input_from)

* duty, 20 to 80% rise time and swing of the drive itself
meas tran clock_fall when v(clk_cmos)=$&half fall=1 td=$&clock_rise
meas tran clock_next when v(clk_cmos)=$&half rise=2 td=$&steady_start
meas tran clock_start when v(clk_cmos)=$&low rise=1 td=$&steady_start
meas tran clock_end when v(clk_cmos)=$&high rise=1 td=$&clock_start
meas tran clock_low_v min v(clk_cmos) from=$&rise1 to=$&rise5
meas tran clock_high_v max v(clk_cmos) from=$&rise1 to=$&rise5
let clock_duty_pct = 100 * (clock_fall - clock_rise) / (clock_next - clock_rise)
let clock_rise_ps = 1e12 * (clock_end - clock_start)

print clock_duty_pct clock_rise_ps clock_low_v clock_high_v latency_cycles rounded_first_high_pct rounded_first_low_pct rounded_first_pulse_pct duty_pct out_period_ps rise_ps fall_ps delay_ps closed_ma open_ma open_power_mw cin_ff

* case 2: a sharp, full-swing drive for the first pulse
* 50 Ohm brings clk_cmos to within 10 mV of the rails with 23 ps edges at
* typical, where 200 Ohm leaves it 0.19 V short of each rail.
alterparam clock_ohms=50
reset
tran 0.78125p 3.6n 0 0.78125p
echo "measuring the first pulse on the sharp clock"
let half = supply / 2
let low = 0.2 * supply
let high = 0.8 * supply

* first high pulse and low gap, and latency, after out_en rises
meas tran enable_edge when v(out_en)=$&half rise=1
let event = enable_edge
.include $ROOT/benches/measures/first_pulse.inc
meas tran sharp_pulse when v(out)=$&half rise=1
let sharp_latency_cycles = (sharp_pulse - enable_edge) / period

* 20 to 80% rise time and swing of the sharp drive
meas tran sharp_start when v(clk_cmos)=$&low rise=1 td=2.5n
meas tran sharp_end when v(clk_cmos)=$&high rise=1 td=$&sharp_start
meas tran sharp_clock_low_v min v(clk_cmos) from=2.5n to=3.5n
meas tran sharp_clock_high_v max v(clk_cmos) from=2.5n to=3.5n
let sharp_clock_rise_ps = 1e12 * (sharp_end - sharp_start)

print sharp_clock_rise_ps sharp_clock_low_v sharp_clock_high_v sharp_latency_cycles first_high_pct first_low_pct first_pulse_pct
quit
.endc
.end
