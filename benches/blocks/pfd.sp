pfd testbench, fb against ref at seven phases and at 190 MHz
.include $ROOT/ip/pfd.spice
.include $STDCELL
.option method=trap

.param phase=0 tref=5n tfb=5n edge=30p

* supplies, pfd on its own source
Vdd vdd 0 {vdd}
Vss vss 0 0
Vsup vddp 0 {vdd}

* ref rises near 2 ns, fb at the phase offset
Vref ref_src 0 pulse({vdd} 0 2n {edge} {edge} {tref/2-edge} {tref})
Vfb fb_src 0 pulse({vdd} 0 {2n+phase} {edge} {edge} {tfb/2-edge} {tfb})

* kit drivers
Xref_drv ref ref_src vdd vss sg13g2_inv_1
Xfb_drv fb fb_src vdd vss sg13g2_inv_1

* pfd into the pump steering switches (10 fF each)
Xdut ref fb up dn vddp vss pfd
Cup up vss 10f
Cdn dn vss 10f

.control
let differences = vector(7)*0
let up_widths = vector(7)*0
let dn_widths = vector(7)*0
let currents = vector(7)*0
let count_min = 10
let count_max = 0
let index = 0

* run each phase, measure the third reference cycle
foreach offset -1n -20p -5p 0 5p 20p 1n
  alterparam phase=$offset
  alterparam tfb=5n
  reset
  tran 1p 16n 0 1p
  let half = 0.5*v(vdd)[0]
  let last = length(time) - 1
  let ta = time[0,last-1]
  let tb = time[1,last]
  * find the pulse of each output in the window
  foreach node up dn
    let ya = v($node)[0,last-1]
    let yb = v($node)[1,last]
    let rising = (ya lt half)*(yb ge half)
    let falling = (ya ge half)*(yb lt half)
    let cross = ta + (half - ya)/(yb - ya + 1 - rising - falling)*(tb - ta)
    let rise = rising*cross + (1 - rising)
    let fall = falling*cross + (1 - falling)
    let inside = (rise ge 10n)*(rise lt 15n)
    let count = mean(inside)*length(inside)
    let start = vecmin(rise + (rise lt 10n))
    let stop = vecmin(fall + (fall lt start))
    let width_$node = (count gt 0)*(stop - start)
    if count < count_min
      let count_min = count
    end
    if count > count_max
      let count_max = count
    end
  end

  * average the pfd supply over the same cycle
  let charge = 0
  meas tran charge integ i(vsup) from=10n to=15n
  let current = -charge/5n
  let up_widths[index] = width_up
  let dn_widths[index] = width_dn
  let differences[index] = width_up - width_dn
  let currents[index] = current
  echo "phase $offset: up $&width_up dn $&width_dn current $&current"
  let index = index + 1
end

* slow fb to 190 MHz, average over twenty reference cycles
alterparam phase=0
alterparam tfb=5.263158n
reset
tran 1p 103n 0 5p
let area_up = 0
let area_dn = 0
meas tran area_up integ v(up) from=2n to=102n
meas tran area_dn integ v(dn) from=2n to=102n
let freq_up_ps = area_up/v(vdd)[0]/20*1e12
let freq_dn_ps = area_dn/v(vdd)[0]/20*1e12
let freq_diff_ps = freq_up_ps - freq_dn_ps
echo "190 MHz fb: up $&freq_up_ps ps dn $&freq_dn_ps ps a reference cycle"

* collect figures
let reset_ps = 1e12*(up_widths[3] + (dn_widths[3] lt up_widths[3])*(dn_widths[3] - up_widths[3]))
let diff_m1000_ps = differences[0]*1e12
let diff_m20_ps = differences[1]*1e12
let diff_m5_ps = differences[2]*1e12
let diff_0_ps = differences[3]*1e12
let diff_p5_ps = differences[4]*1e12
let diff_p20_ps = differences[5]*1e12
let diff_p1000_ps = differences[6]*1e12
let gain_5ps = (differences[4] - differences[2])/10p
let pulses_min = count_min
let pulses_max = count_max
let supply_ua = currents[3]*1e6
let supply_max_ua = vecmax(currents)*1e6
print reset_ps
print diff_m1000_ps diff_m20_ps diff_m5_ps diff_0_ps diff_p5_ps diff_p20_ps diff_p1000_ps gain_5ps
print freq_up_ps freq_dn_ps freq_diff_ps
print pulses_min pulses_max supply_ua supply_max_ua
.endc
.end
