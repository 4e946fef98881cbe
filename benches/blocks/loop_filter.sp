loop filter bench
.include $ROOT/ip/loop_filter.spice
.option method=trap
Vdd vdd 0 {vdd}
Vmid vmidsrc 0 {vdd/2}
Rmid vmidsrc vmid 50
Vpreset presetsrc 0 pulse(0 {vdd} 10n 30p 30p 200n 1u)
Xdrv presetb presetsrc vdd 0 sg13g2_inv_1
Xdrv2 preset presetb vdd 0 sg13g2_inv_1
Iac 0 vctrl dc 0 ac 1
Xdut vctrl preset vmid 0 loop_filter
.include $STDCELL

.ic v(xdut.plate)=0.1 v(vctrl)=0.1
.control
tran 20p 100n uic
meas tran preset_ns when v(xdut.plate)={vdd/2-0.01} rise=1
let preset_ns = preset_ns*1e9 - 10.03
* time from the preset edge to within 10 mV of vmid, from C1 at 0.1 V
print preset_ns
op
ac dec 50 10k 100meg
let zmag = abs(v(vctrl))
meas ac z_1mhz_ohm find zmag at=1meg
meas ac z_100khz_ohm find zmag at=100k
.endc
.end
