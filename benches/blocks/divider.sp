divider testbench
.include $ROOT/ip/tspc_stage.spice
.include $ROOT/ip/divider.spice
.include $STDCELL

.param fclk=6.4g
.csparam vhalf={vdd/2}
.csparam period={1/fclk}

* supplies
Vdd vdd 0 {vdd}
Vdiv vdiv 0 {vdd}

* clock through a kit inverter, en from a kit buffer
Vsource source 0 pulse(0 {vdd} 0 20p 20p {0.5/fclk-20p} {1/fclk})
Xdriver clk source vdd 0 sg13g2_inv_8
XWclk clk 0 cparasitic c=3f
Ven en_source 0 pwl(0 0 0.4n 0 0.42n {vdd})
Xen en en_source vdd 0 sg13g2_buf_1

Xdivider clk en div800 div400 fb clk100 vdiv 0 divider

* loads, one kit gate input each plus wiring
Xl800 l800 div800 vdd 0 sg13g2_inv_1
Xl400 l400 div400 vdd 0 sg13g2_inv_1
Xlfb lfb fb vdd 0 sg13g2_inv_1
Xlfb2 lfb2 fb vdd 0 sg13g2_inv_1
Xl100 l100 clk100 vdd 0 sg13g2_inv_1
XW800 div800 0 cparasitic c=10f
XW400 div400 0 cparasitic c=10f
XWfb fb 0 cparasitic c=10f
XW100 clk100 0 cparasitic c=10f

.option method=trap
.tran {1/fclk/200} 23n 0 {1/fclk/200}

.control
run

* edge counts over a 20 ns window, 128 clock periods
let t0 = 2.5e-9
let t1 = t0 + 128*period
let n = length(time)
let inside = (time[1,n-1] ge t0) * (time[1,n-1] lt t1)
let up = v(clk) gt vhalf
let clk_rises = mean(((up[1,n-1] - up[0,n-2]) gt 0.5) * inside) * (n-1)
let up = v(fb) gt vhalf
let fb_rises = mean(((up[1,n-1] - up[0,n-2]) gt 0.5) * inside) * (n-1)
let up = v(clk100) gt vhalf
let clk100_rises = mean(((up[1,n-1] - up[0,n-2]) gt 0.5) * inside) * (n-1)
let up = v(div800) gt vhalf
let div800_rises = mean(((up[1,n-1] - up[0,n-2]) gt 0.5) * inside) * (n-1)
let up = v(div400) gt vhalf
let div400_rises = mean(((up[1,n-1] - up[0,n-2]) gt 0.5) * inside) * (n-1)
echo "clk_rises = $&clk_rises"
echo "fb_rises = $&fb_rises"
echo "clk100_rises = $&clk100_rises"
echo "div800_rises = $&div800_rises"
echo "div400_rises = $&div400_rises"
let fmax_ok = (abs(clk_rises-128) lt 0.5) * (abs(fb_rises-4) lt 0.5) * (abs(clk100_rises-2) lt 0.5) * (abs(div800_rises-16) lt 0.5) * (abs(div400_rises-8) lt 0.5)
echo "fmax_ok = $&fmax_ok"

* walk back from one rising fb edge to the clock edge that caused it
meas tran t_fb when v(fb)=vhalf rise=2 from=$&t0
meas tran t_ck400 when v(xdivider.ck400)=vhalf rise=last to=$&t_fb
meas tran t_d400 when v(xdivider.d400)=vhalf rise=last to=$&t_ck400
meas tran t_d800 when v(xdivider.d800)=vhalf rise=last to=$&t_d400
meas tran t_d1600 when v(xdivider.d1600)=vhalf rise=last to=$&t_d800
meas tran t_d3200 when v(xdivider.d3200)=vhalf rise=last to=$&t_d1600
meas tran t_clk when v(clk)=vhalf rise=last to=$&t_d3200
let delay_fb_ps = (t_fb - t_clk)*1e12
echo "delay_fb_ps = $&delay_fb_ps"

* the same for the other outputs
meas tran t_100 when v(clk100)=vhalf rise=1 from=$&t0
meas tran t_q200 when v(xdivider.q200)=vhalf rise=last to=$&t_100
meas tran t_ck400b when v(xdivider.ck400)=vhalf rise=last to=$&t_q200
meas tran t_d400b when v(xdivider.d400)=vhalf rise=last to=$&t_ck400b
meas tran t_d800b when v(xdivider.d800)=vhalf rise=last to=$&t_d400b
meas tran t_d1600b when v(xdivider.d1600)=vhalf rise=last to=$&t_d800b
meas tran t_d3200b when v(xdivider.d3200)=vhalf rise=last to=$&t_d1600b
meas tran t_clkb when v(clk)=vhalf rise=last to=$&t_d3200b
let delay_clk100_ps = (t_100 - t_clkb)*1e12
echo "delay_clk100_ps = $&delay_clk100_ps"

meas tran t_800 when v(div800)=vhalf rise=1 from=$&t0
meas tran t_d800c when v(xdivider.d800)=vhalf rise=last to=$&t_800
meas tran t_d1600c when v(xdivider.d1600)=vhalf rise=last to=$&t_d800c
meas tran t_d3200c when v(xdivider.d3200)=vhalf rise=last to=$&t_d1600c
meas tran t_clkc when v(clk)=vhalf rise=last to=$&t_d3200c
let delay_div800_ps = (t_800 - t_clkc)*1e12
echo "delay_div800_ps = $&delay_div800_ps"

meas tran t_400 when v(div400)=vhalf rise=1 from=$&t0
meas tran t_d400d when v(xdivider.d400)=vhalf rise=last to=$&t_400
meas tran t_d800d when v(xdivider.d800)=vhalf rise=last to=$&t_d400d
meas tran t_d1600d when v(xdivider.d1600)=vhalf rise=last to=$&t_d800d
meas tran t_d3200d when v(xdivider.d3200)=vhalf rise=last to=$&t_d1600d
meas tran t_clkd when v(clk)=vhalf rise=last to=$&t_d3200d
let delay_div400_ps = (t_400 - t_clkd)*1e12
echo "delay_div400_ps = $&delay_div400_ps"

* high phase of div800, which sets the pump pulse
meas tran t_800f when v(div800)=vhalf fall=1 from=$&t_800
let div800_high_ps = (t_800f - t_800)*1e12
echo "div800_high_ps = $&div800_high_ps"

* divider supply
meas tran i_div avg i(Vdiv) from=$&t0 to=$&t1
let power_div_uw = -i_div*2*vhalf*1e6
echo "power_div_uw = $&power_div_uw"
.endc
.end
