phase_monitor testbench, lock window, missing reference and ref/8
.include $ROOT/ip/phase_monitor.spice
.include $STDCELL
.option method=trap

.param offset=0 edge=30p thigh=3n tref=5n
.param tstop=62n tresume=157n

* supplies, the monitor on its own source
Vdd vdd 0 {vdd}
Vss vss 0 0
Vsup vddp 0 {vdd}

* ref rises at 3 ns and every 5 ns, with no edge from 58 to 158 ns
Vtrain train 0 pulse({vdd} 0 3n {edge} {edge} {thigh-edge} {tref})
Vgate gate 0 pwl(0 1 {tstop} 1 {tstop+edge} 0 {tresume} 0 {tresume+edge} 1)
Bref ref_src 0 v={vdd} - ({vdd} - v(train))*v(gate)

* fb offset from ref, div400 rising 0.9 ns ahead of ref as in lock
Vfb fb_src 0 pulse({vdd} 0 {3n+offset} {edge} {edge} {tref/2-edge} {tref})
Vdiv div_src 0 pulse({vdd} 0 2.1n {edge} {edge} {tref/4-edge} {tref/2})

* kit drivers, with current probes into the monitor inputs
Xref_drv ref_drv ref_src vdd vss sg13g2_inv_1
Xfb_drv fb_drv fb_src vdd vss sg13g2_inv_1
Xdiv_drv div_drv div_src vdd vss sg13g2_inv_1
Vref_probe ref_drv ref 0
Vfb_probe fb_drv fb 0
Vdiv_probe div_drv div400 0

* monitor into the synchroniser flops of the logic
Xdut ref fb div400 ref_slow ref_missing in_window vddp vss phase_monitor
Xload1 load1 load1_n vss ref_slow vdd vdd vss sg13g2_dfrbp_1
Xload2 load2 load2_n vss ref_missing vdd vdd vss sg13g2_dfrbp_1
Xload3 load3 load3_n vss in_window vdd vdd vss sg13g2_dfrbp_1
XWload1 ref_slow vss cparasitic c=10f
XWload2 ref_missing vss cparasitic c=10f
XWload3 in_window vss cparasitic c=10f

.control
let low_max = 0
let index = 0
let results = vector(5)*0
let outside = 0
let inside_edge = 0
let middle = 0
let step = 0
let early_edge = 0
let late_edge = 0

* one short run for each fb offset, the second sample read
foreach value -1.5n -0.5n 0 0.5n 1.5n
  alterparam offset=$value
  reset
  tran 2p 12.5n 0 25p
  meas tran inside find v(in_window) at=12.2n
  meas tran missing_max max v(ref_missing) from=3n to=12.5n
  let results[index] = inside/v(vdd)[0]
  if missing_max/v(vdd)[0] > low_max
    let low_max = missing_max/v(vdd)[0]
  end
  echo "offset $value ns: in_window $&inside V"
  let index = index + 1
end

* bisect each window edge between an outside and an inside offset
let outside = -2.2n
let inside_edge = -0.5n
let step = 0
while step < 6
  let middle = (outside + inside_edge)/2
  alterparam offset=$&middle
  reset
  tran 2p 12.5n 0 25p
  meas tran level find v(in_window) at=12.2n
  if level > v(vdd)[0]/2
    let inside_edge = middle
  else
    let outside = middle
  end
  let step = step + 1
end
let early_edge = inside_edge
echo "early edge between $&outside and $&inside_edge"

let outside = 2.2n
let inside_edge = 0.5n
let step = 0
while step < 6
  let middle = (outside + inside_edge)/2
  alterparam offset=$&middle
  reset
  tran 2p 12.5n 0 25p
  meas tran level find v(in_window) at=12.2n
  if level > v(vdd)[0]/2
    let inside_edge = middle
  else
    let outside = middle
  end
  let step = step + 1
end
let late_edge = inside_edge
echo "late edge between $&inside_edge and $&outside"

* long run, ref stopped for 100 ns and resumed
alterparam offset=0
reset
tran 2p 170n 0 25p
echo "long run done"
let vsupply = v(vdd)[0]
let half = 0.5*vsupply

* pin skew of fb against ref at offset 0
meas tran skew trig v(ref) val=$&half rise=3 targ v(fb) val=$&half rise=3

* crossings of ref, ref_slow and ref_missing, 1 s where none
let last = length(time) - 1
let ta = time[0,last-1]
let tb = time[1,last]
foreach node ref ref_slow ref_missing
  let ya = v($node)[0,last-1]
  let yb = v($node)[1,last]
  let rising = (ya lt half)*(yb ge half)
  let falling = (ya ge half)*(yb lt half)
  let cross = ta + (half - ya)/(yb - ya + 1 - rising - falling)*(tb - ta)
  let rise_$node = rising*cross + (1 - rising)
  let fall_$node = falling*cross + (1 - falling)
end

* last ref edge before the gap, first edge after it
let before = rise_ref*(rise_ref lt 120n)
let last_edge = vecmax(before)
let first_back = vecmin(rise_ref + (rise_ref lt 120n))
let ref_edges = mean(rise_ref lt 1)*length(rise_ref)

* ref_missing rise after the last edge, and its fall on the first edge back
let missing_rise = vecmin(rise_ref_missing)
let missing_fall = vecmin(fall_ref_missing + (fall_ref_missing lt missing_rise))
let missing_rises = mean(rise_ref_missing lt 1)*length(rise_ref_missing)

* ref_slow half period from two transitions while ref runs
let slow_turns = rise_ref_slow*(rise_ref_slow lt 1) + fall_ref_slow*(fall_ref_slow lt 1)
let slow_running = slow_turns + (slow_turns gt last_edge) + (slow_turns eq 0)
let slow_first = vecmin(slow_running)
let slow_second = vecmin(slow_running + (slow_running le slow_first))
let slow_count = mean(slow_running lt 1)*length(slow_running)

* supply current with ref running and with ref missing
meas tran supply_avg avg i(vsup) from=13n to=58n
meas tran missing_avg avg i(vsup) from=90n to=150n

* input charge of one rising edge
meas tran ref_charge integ i(vref_probe) from=12.8n to=13.8n
meas tran fb_charge integ i(vfb_probe) from=12.8n to=13.8n
meas tran div_charge integ i(vdiv_probe) from=11.9n to=12.9n

* window level and missing level over the run
meas tran window_long find v(in_window) at=55n
meas tran running_max max v(ref_missing) from=3n to=60n

* figures
let skew_ps = skew*1e12
let window_early_ns = (early_edge + skew)*1e9
let window_late_ns = (late_edge + skew)*1e9
let window_m1500 = results[0]
let window_m500 = results[1]
let window_0 = results[2]
let window_p500 = results[3]
let window_p1500 = results[4]
let window_long_level = window_long/vsupply
let missing_found = missing_rises
let missing_delay_ns = (missing_rise - last_edge)*1e9
let missing_delay_cycles = (missing_rise - last_edge)/5n
let missing_clear_ns = (missing_fall - first_back)*1e9
if running_max/vsupply > low_max
  let low_max = running_max/vsupply
end
let missing_running_max = low_max
let slow_turns_found = slow_count
let slow_ratio = 2*(slow_second - slow_first)/5n
let supply_ua = -supply_avg*1e6
let supply_missing_ua = -missing_avg*1e6
let ref_cap_ff = ref_charge/vsupply*1e15
let fb_cap_ff = fb_charge/vsupply*1e15
let div400_cap_ff = div_charge/vsupply*1e15
print skew_ps window_early_ns window_late_ns
print window_m1500 window_m500 window_0 window_p500 window_p1500 window_long_level
print ref_edges missing_found missing_delay_ns missing_delay_cycles missing_clear_ns missing_running_max
print slow_turns_found slow_ratio
print supply_ua supply_missing_ua ref_cap_ff fb_cap_ff div400_cap_ff
.endc
.end
