vco bias and swing at band 8, mid window
.include $ROOT/ip/vco.spice
.include $ROOT/ip/coil.spice

* stand in for the supply and neighbours
VDD vdd 0 {vdd}
VSUPPLY vdd vdd_core 0
VSUPPLY_OFF vdd vdd_off 0
VCTRL vctrl 0 {vdd/2}
IBIAS vdd ibias 20u
IBIAS_OFF vdd ibias_off 0

* select band 8 through 100 Ohm
RBAND3 band3 vdd 100
RBAND_LOW band_low 0 100

* load the oscillator with its coil and neighbours
XVCO tank_p tank_n vctrl band_low band_low band_low band3 ibias vdd_core 0 vco
XCOIL tank_p tank_n 0 coil
XSAMPLER_LOAD_P tank_p 0 cparasitic c=15f
XSAMPLER_LOAD_N tank_n 0 cparasitic c=15f
XBUFFER_LOAD_P tank_p 0 cparasitic c=25f
XBUFFER_LOAD_N tank_n 0 cparasitic c=25f
.ic v(tank_p)={vdd/2+0.02} v(tank_n)={vdd/2-0.02}

* repeat the core with no tail bias to read the divider current
XVCO_OFF off_p off_n vctrl band_low band_low band_low band3 ibias_off vdd_off 0 vco
XCOIL_OFF off_p off_n 0 coil

.option method=trap
.tran 3.125p 4n 0 3.125p

* measure 16 cycles after start-up
.meas tran period16 trig par('v(tank_p)-v(tank_n)') val=0 rise=6 targ par('v(tank_p)-v(tank_n)') val=0 rise=22
.meas tran freq_ghz param='16/period16*1e-9'
.meas tran vp_max max v(tank_p) from=2n to=4n
.meas tran vp_min min v(tank_p) from=2n to=4n
.meas tran amplitude_v param='(vp_max-vp_min)/2'
.meas tran common_mode_v avg par('(v(tank_p)+v(tank_n))/2') from=2n to=4n
.meas tran tail_v avg v(xvco.tail) from=2n to=4n
.meas tran supply_a avg i(vsupply) from=2n to=4n
.meas tran divider_a avg i(vsupply_off) from=2n to=4n
.meas tran supply_ma param='supply_a*1e3'
.meas tran tail_ma param='(supply_a-divider_a)*1e3'
.meas tran power_mw param='supply_a*vdd*1e3'
.end
