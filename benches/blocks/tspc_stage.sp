tspc_stage testbench
.include $ROOT/ip/tspc_stage.spice
.include $STDCELL

.param fclk=6.4g
.csparam vhalf={vdd/2}
.csparam vlow={0.1*vdd}
.csparam vhigh={0.9*vdd}
.csparam vsupply={vdd}

* supplies, the first stage on its own source
Vdd vdd 0 {vdd}
Vstage vstage 0 {vdd}

* clock through a kit inverter
Vsource source 0 pulse(0 {vdd} 0 20p 20p {0.5/fclk-20p} {1/fclk})
Xdriver drive source vdd 0 sg13g2_inv_8
Vsense drive clk 0
XWclk clk 0 cparasitic c=3f

* first stage, loaded by the second stage of the divider
Xstage clk out vstage 0 tspc_stage s=1
XWout out 0 cparasitic c=2f
Xnext out out2 vdd 0 tspc_stage s=0.7
Xload out2 out3 vdd 0 sg13g2_inv_1

.option method=trap

.control
set freqs = ( 6.4 8 5.9 0.7 )
foreach f $freqs
  alterparam fclk = {$f*1e9}
  reset
  let period = 1e-9/$f
  let tmax = period/200
  let tstop = 40*period
  tran $&tmax $&tstop 0 $&tmax

  * count edges over 16 clock periods
  let t0 = 20*period
  let t1 = 36*period
  let n = length(time)
  let inside = (time[1,n-1] ge t0) * (time[1,n-1] lt t1)
  let clk_up = v(clk) gt vhalf
  let out_up = v(out) gt vhalf
  let clk_rises = mean(((clk_up[1,n-1] - clk_up[0,n-2]) gt 0.5) * inside) * (n-1)
  let out_rises = mean(((out_up[1,n-1] - out_up[0,n-2]) gt 0.5) * inside) * (n-1)
  let out_falls = mean(((out_up[1,n-1] - out_up[0,n-2]) lt -0.5) * inside) * (n-1)
  meas tran out_min min v(out) from=$&t0 to=$&t1
  meas tran out_max max v(out) from=$&t0 to=$&t1
  let ok = (abs(clk_rises - 16) lt 0.5) * (abs(out_rises - 8) lt 0.5) * (abs(out_falls - 8) lt 0.5) * (out_min lt vlow) * (out_max gt vhigh)

  * delay from the clock edge to each output edge, only when the stage divides
  let delay_rise = 0
  let delay_fall = 0
  if ok > 0.5
    meas tran t_rise when v(out)=vhalf rise=1 from=$&t0
    let t_back = t_rise - period
    meas tran c_rise when v(clk)=vhalf rise=1 from=$&t_back
    meas tran t_fall when v(out)=vhalf fall=1 from=$&t0
    let t_back = t_fall - period
    meas tran c_fall when v(clk)=vhalf rise=1 from=$&t_back
    let delay_rise = (t_rise - c_rise)*1e12
    let delay_fall = (t_fall - c_fall)*1e12
  end

  * supply current, input charge and clock edge
  meas tran i_stage avg i(Vstage) from=$&t0 to=$&t1
  let i_clk = abs(i(Vsense))
  meas tran i_clk_avg avg i_clk from=$&t0 to=$&t1
  let power_uw = -i_stage*vsupply*1e6
  let cin_ff = i_clk_avg/(2*vsupply*$f*1e9)*1e15
  meas tran clk_rise trig v(clk) val=vlow rise=21 targ v(clk) val=vhigh rise=21
  let clk_rise_ps = clk_rise*1e12

  echo "clk_rises = $&clk_rises   out_rises = $&out_rises   out_falls = $&out_falls   ($f GHz)"
  if $f eq 6.4
    echo "fmax_ok = $&ok"
    echo "delay_rise_ps = $&delay_rise"
    echo "delay_fall_ps = $&delay_fall"
        echo "power_uw = $&power_uw"
    echo "cin_ff = $&cin_ff"
    echo "clk_edge_ps = $&clk_rise_ps"
  end
  if $f eq 8
    echo "fmax_ok_8g = $&ok"
    echo "delay_rise_8g_ps = $&delay_rise"
    echo "delay_fall_8g_ps = $&delay_fall"
    echo "power_8g_uw = $&power_uw"
  end
  if $f eq 5.9
    echo "fmax_ok_5g9 = $&ok"
    echo "delay_rise_5g9_ps = $&delay_rise"
  end
  if $f eq 0.7
    echo "fmax_ok_0g7 = $&ok"
  end
end
.endc
.end
