sampler dummy balance testbench: tank load with the sampler tracking and with the dummy tracking
.include $ROOT/ip/sampler.spice
.include $ROOT/ip/ss_pump.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=trap rshunt=1e12
.options optran 1 1 1 10p 2n 0

* set tank, reference and pump levels
* The tank is the oscillator's at typical, 0.48 V a side around 0.72 V.
.param cm=0.72 amp=0.48 ftank=6.4g rtank=100
.param zero1=2.5n zero2=2.5n
.param vctrl=0.6

* place the falling reference edge
* The rising edge samples the tank at the held zero, but the falling edge
* lands wherever the reference buffer's high time puts it, and the dummy holds
* the tank at that instant. Copies 1 to 4 move it by an eighth of a tank period
* each, which covers the half period over which the differential load repeats.
.param shift1=0 shift2={0.125/ftank} shift3={0.25/ftank} shift4={0.375/ftank}

* carry the tank frequency and the known loads into the control section
* Copy 5 carries a 5 fF cap_cmim on tank_p and a 1 fF cparasitic on tank_n.
* Their values follow the kit's capacitor corner, so they are passed on as
* source levels in fF.
Vfreq freq 0 {ftank/1e9}
Vknown_p known_p 0 {1e15*(cap_carea*1.775*1.775+40e-18*4*1.775)}
Vknown_n known_n 0 {cap_cpara}
Vhalf half 0 {vdd/2}

* supplies
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* copy of the sampler, its pump and its reference driver
* ref comes from two kit inverters, 2 ns low a 5 ns cycle from 50 ps source
* edges, with the top level's wire to the pulser, pfd and monitor. The pump
* has its pulses off and vctrl held at mid window.
.subckt copy tank_p tank_n sample_p sample_n ref vdd vdrv shift=0
Vclk clk 0 PULSE({vdd} 0 {0.5n-shift} 50p 50p {1.95n+shift} 5n)
Xpre clk_b clk vdrv 0 sg13g2_inv_2
Xdrv ref clk_b vdrv 0 sg13g2_inv_8
XWR ref 0 cparasitic c=20f
Xsampler ref tank_p tank_n sample_p sample_n vdd 0 sampler
Ibias vdd ibias 20u
Vctrl vctrl 0 {vctrl}
Xpump sample_p sample_n 0 vdd ibias vctrl vdd 0 ss_pump
.ends

* drive the tank sides, falling zero of tank_p at zero1 and zero2
* Copy 5 lags copy 1 while the held zero is searched, and then runs on the
* same phase. Each tank starts at its falling zero and sits at the common
* mode before it, so the operating point is the same for every copy and
* phase. Started on the phase at time zero, a tank near its peaks left the
* operating point without a solution in some runs.
Vtp1 srcp1 0 SIN({cm} {-amp} {ftank} {zero1} 0 0)
Vtn1 srcn1 0 SIN({cm} {amp} {ftank} {zero1} 0 0)
Vtp5 srcp5 0 SIN({cm} {-amp} {ftank} {zero2} 0 0)
Vtn5 srcn5 0 SIN({cm} {amp} {ftank} {zero2} 0 0)
Rtp1 srcp1 tank_p1 {rtank}
Rtn1 srcn1 tank_n1 {rtank}
Rtp2 srcp1 tank_p2 {rtank}
Rtn2 srcn1 tank_n2 {rtank}
Rtp3 srcp1 tank_p3 {rtank}
Rtn3 srcn1 tank_n3 {rtank}
Rtp4 srcp1 tank_p4 {rtank}
Rtn4 srcn1 tank_n4 {rtank}
Rtp5 srcp5 tank_p5 {rtank}
Rtn5 srcn5 tank_n5 {rtank}

* read each tank side's current
Vip1 tank_p1 load_p1 0
Vin1 tank_n1 load_n1 0
Vip2 tank_p2 load_p2 0
Vin2 tank_n2 load_n2 0
Vip3 tank_p3 load_p3 0
Vin3 tank_n3 load_n3 0
Vip4 tank_p4 load_p4 0
Vin4 tank_n4 load_n4 0
Vip5 tank_p5 load_p5 0
Vin5 tank_n5 load_n5 0

* copies
X1 load_p1 load_n1 sample_p1 sample_n1 ref1 vdd vdrv copy shift={shift1}
X2 load_p2 load_n2 sample_p2 sample_n2 ref2 vdd vdrv copy shift={shift2}
X3 load_p3 load_n3 sample_p3 sample_n3 ref3 vdd vdrv copy shift={shift3}
X4 load_p4 load_n4 sample_p4 sample_n4 ref4 vdd vdrv copy shift={shift4}
X5 load_p5 load_n5 sample_p5 sample_n5 ref5 vdd vdrv copy shift={shift1}

* start every sample node at 1.1 V
* The sampler holds at time zero, and at -40 C its sample nodes have almost
* no path to anything, so the operating point of five copies failed at fast.
* Their start is a free initial charge that the search passes settle.
.ic v(sample_p1)=1.1 v(sample_n1)=1.1 v(sample_p2)=1.1 v(sample_n2)=1.1 v(sample_p3)=1.1 v(sample_n3)=1.1
.ic v(sample_p4)=1.1 v(sample_n4)=1.1 v(sample_p5)=1.1 v(sample_n5)=1.1

* known loads on copy 5
* They lag its tank by under 1 ps, which only slows the search below.
XKP load_p5 0 cap_cmim w=1.775u l=1.775u
XKN load_n5 0 cparasitic c=1f

.control
* search the held zero, in quadrature first and then by two secant passes
* The coupled switch inputs settle over several reference cycles, so the
* secant passes run as long as the measurement and read the held value 1 ns
* into the last hold phase. Copy 5 lags copy 1 by a quarter tank period and
* then by 8 ps. One secant pass left 85 mV at slow, where the held value
* flattens within a few ps of its zero.
let cycles = 4
let zero = 2.5e-9
let lag = 39.0625e-12
let pass = 0
while pass < 3
  if pass = 0
    let stop = 2*5e-9 + 1.5e-9
  else
    let stop = cycles*5e-9 + 1.5e-9
  end
  alterparam zero1 = $&zero
  let behind = zero - lag
  alterparam zero2 = $&behind
  reset
  tran 0.78125p $&stop 0 0.78125p
  let t_first = -1
  meas tran t_first when v(ref1)=v(half) rise=1
  let t_read = t_first + (floor(stop/5e-9)-1)*5e-9 + 1e-9
  let held_p1 = 1e3
  let held_n1 = 1e3
  let held_p5 = 1e3
  let held_n5 = 1e3
  meas tran held_p1 find v(sample_p1) at=$&t_read
  meas tran held_n1 find v(sample_n1) at=$&t_read
  meas tran held_p5 find v(sample_p5) at=$&t_read
  meas tran held_n5 find v(sample_n5) at=$&t_read
  let missing = (t_first lt 0) + (held_p1 gt 100) + (held_n1 gt 100) + (held_p5 gt 100) + (held_n5 gt 100)
  if missing > 0
    echo error: search pass $&pass found no reference edge or held value
    quit 1
  end
  let held_1 = held_p1 - held_n1
  let held_5 = held_p5 - held_n5
  if pass = 0
    * angle of -held_1 against -held_5, the phase from the stable zero
    let angle = atan(held_1/held_5)
    if held_5 > 0
      if held_1 > 0
        let angle = angle - pi
      else
        let angle = angle + pi
      end
    end
    let zero = zero + angle/(2*pi*v(freq)[0]*1e9)
    let lag = 8e-12
  else
    let slope = (held_5 - held_1)/lag
    if slope >= 0
      echo error: held value rises with the edge lag, no stable zero near the edge
      quit 1
    end
    let zero = zero + held_1/slope
  end
  let pass = pass + 1
end
echo zero_ns = $&zero

* run every copy on the held zero at 200 points a tank cycle
alterparam zero1 = $&zero
alterparam zero2 = $&zero
reset
tran 0.78125p $&stop 0 0.78125p
linearize
let f = v(freq)[0]*1e9
let w = 2*pi*f
let period = 1/f
let dt = time[1]-time[0]
let points = floor(period/dt + 0.5)
let known_p_ff = v(known_p)[0]
let known_n_ff = v(known_n)[0]
let cw = cos(w*time)
let sw = sin(w*time)

* load of a span in fF, from the fundamental of its voltage and current
define load(volt, amp, cosw, sinw) 1e15*(mean(amp*cosw)*mean(volt*sinw)-mean(amp*sinw)*mean(volt*cosw))/(mean(volt*cosw)^2+mean(volt*sinw)^2)/w

* measure each copy over its last reference cycle
* Each phase is taken in whole tank cycles, one cycle clear of each edge,
* because the cycles next to an edge carry the hand-over itself, whose kicks
* the spur budget holds apart from the load. A measure that finds nothing
* keeps its last value, so every result starts out of range and is checked.
let worst = 0
let worst_held = 0
foreach k 1 2 3 4 5
  set copy = x$k
  let t_first = -1
  let t_fall = -1
  let t_rise = -1
  let t_cross_rise = -1
  let t_cross_fall = -1
  let held_p = 1e3
  let held_n = 1e3
  let cross_rise_v = 1e3
  let cross_fall_v = 1e3
  meas tran t_first when v(ref$k)=v(half) rise=1
  let t_last = t_first + (cycles-2)*5e-9 + 2.5e-9
  meas tran t_fall when v(ref$k)=v(half) fall=1 from=$&t_last
  meas tran t_rise when v(ref$k)=v(half) rise=1 from=$&t_fall
  let t_next = t_fall + 5e-9
  let t_read = t_rise + 1e-9
  meas tran held_p find v(sample_p$k) at=$&t_read
  meas tran held_n find v(sample_n$k) at=$&t_read
  let held_mv = 1000*(held_p - held_n)

  * find where the sampler and dummy gates cross at each edge
  * A crossing above the switches' turn-on level leaves the tank with neither
  * switch for a moment, one below it with both.
  let before_rise = t_rise - 0.2e-9
  let before_fall = t_fall - 0.2e-9
  meas tran t_cross_rise when v({$copy}.xsampler.gate_s)=v({$copy}.xsampler.gate_d) cross=1 from=$&before_rise
  meas tran t_cross_fall when v({$copy}.xsampler.gate_s)=v({$copy}.xsampler.gate_d) cross=1 from=$&before_fall
  meas tran cross_rise_v find v({$copy}.xsampler.gate_s) at=$&t_cross_rise
  meas tran cross_fall_v find v({$copy}.xsampler.gate_s) at=$&t_cross_fall
  let missing = (t_first lt 0) + (t_fall lt t_last) + (t_rise lt t_fall) + (t_cross_rise lt 0) + (t_cross_fall lt 0)
  let missing = missing + (held_p gt 100) + (held_n gt 100) + (cross_rise_v gt 100) + (cross_fall_v gt 100)
  if missing > 0
    echo error: copy $k is missing a reference edge, gate crossing or held value
    quit 1
  end
  let cross_rise_ps = 1e12*(t_cross_rise - t_rise)
  let cross_fall_ps = 1e12*(t_cross_fall - t_fall)

  * mix tank voltages and currents down at the tank frequency
  let v_p = v(tank_p$k) - mean(v(tank_p$k))
  let v_n = v(tank_n$k) - mean(v(tank_n$k))
  let i_p = i(Vip$k)
  let i_n = i(Vin$k)
  let v_d = v_p - v_n
  let i_d = i_p - i_n
  let track_a = floor((t_fall + period)/dt + 0.5)
  let track_b = track_a + points*(floor((t_rise - t_fall)/period) - 2) - 1
  let hold_a = floor((t_rise + period)/dt + 0.5)
  let hold_b = hold_a + points*(floor((t_next - t_rise)/period) - 2) - 1
  let c_track_p = load(v_p[track_a,track_b], i_p[track_a,track_b], cw[track_a,track_b], sw[track_a,track_b])
  let c_track_n = load(v_n[track_a,track_b], i_n[track_a,track_b], cw[track_a,track_b], sw[track_a,track_b])
  let c_track = load(v_d[track_a,track_b], i_d[track_a,track_b], cw[track_a,track_b], sw[track_a,track_b])
  let c_dummy_p = load(v_p[hold_a,hold_b], i_p[hold_a,hold_b], cw[hold_a,hold_b], sw[hold_a,hold_b])
  let c_dummy_n = load(v_n[hold_a,hold_b], i_n[hold_a,hold_b], cw[hold_a,hold_b], sw[hold_a,hold_b])
  let c_dummy = load(v_d[hold_a,hold_b], i_d[hold_a,hold_b], cw[hold_a,hold_b], sw[hold_a,hold_b])
  let difference = c_dummy - c_track
  let fall_ps = 1e12*(t_fall - t_rise + 5e-9)
  echo copy $k: fall $&fall_ps ps after the sampling edge, held $&held_mv mV
  echo copy $k: track $&c_track fF (tank_p $&c_track_p, tank_n $&c_track_n), dummy $&c_dummy fF (tank_p $&c_dummy_p, tank_n $&c_dummy_n), difference $&difference fF
  echo copy $k: gates cross at $&cross_rise_v V $&cross_rise_ps ps after the rising edge, at $&cross_fall_v V $&cross_fall_ps ps after the falling edge
  if $k < 5
    if abs(difference) > worst
      let worst = abs(difference)
    end
    if abs(held_mv) > abs(worst_held)
      let worst_held = held_mv
    end
  end
  if $k = 1
    let c_track_ff = c_track
    let c_dummy_ff = c_dummy
    let reference = vector(4)
    let reference[0] = c_track_p
    let reference[1] = c_track_n
    let reference[2] = c_dummy_p
    let reference[3] = c_dummy_n
    echo gate_cross_rise_v = $&cross_rise_v
    echo gate_cross_fall_v = $&cross_fall_v
  end
  if $k = 5
    let known = vector(4)
    let known[0] = c_track_p - reference[0]
    let known[1] = c_track_n - reference[1]
    let known[2] = c_dummy_p - reference[2]
    let known[3] = c_dummy_n - reference[3]
  end
end

* read the known loads of copy 5 against copy 1, in both phases
let expected = vector(4)
let expected[0] = known_p_ff
let expected[1] = known_n_ff
let expected[2] = known_p_ff
let expected[3] = known_n_ff
let known_error_pct = vecmax(100*abs(known/expected - 1))
echo known loads read $&known fF against $&expected fF
echo known_error_pct = $&known_error_pct
echo c_track_ff = $&c_track_ff
echo c_dummy_ff = $&c_dummy_ff
echo held_mv = $&worst_held

* hand over the figure only when the known loads read within 10 %
* and every copy held its zero within 30 mV (about 1 ps)
if known_error_pct > 10
  echo error: the known loads read $&known_error_pct % off
  quit 1
end
if abs(worst_held) > 30
  echo error: a copy held $&worst_held mV away from its zero
  quit 1
end
let load_difference_ff = worst
echo load_difference_ff = $&load_difference_ff
.endc
.end
