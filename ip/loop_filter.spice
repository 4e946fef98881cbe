* alsspll loop filter
.subckt loop_filter vctrl preset vmid vss

* zero resistor, 10 kOhm
XR1 vctrl plate vss rppd w=1u l=37u  ; 10 kOhm, rppd tracks the pump degeneration

* integrating capacitor C1, 25 pF in five plates
XC1a plate vss cap_cmim w=58u l=58u  ; 5.05 pF each, 5 in parallel for 25 pF
XC1b plate vss cap_cmim w=58u l=58u
XC1c plate vss cap_cmim w=58u l=58u
XC1d plate vss cap_cmim w=58u l=58u
XC1e plate vss cap_cmim w=58u l=58u

* ripple capacitor C2, 1.7 pF
XC2 vctrl vss cap_cmim w=33.6u l=33.6u  ; 1.7 pF, pole at 10 MHz

* preset switches to vmid
XMp1 plate preset vmid vss sg13_lv_nmos w=20u l=0.13u ng=4 as=3.4p ad=3.4p ps=28u pd=28u  ; C1 to vmid in 50 ns at Vgs 0.57 V
XMp2 vctrl preset vmid vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; C2 alone, small off leakage

* wire loads
XW1 vctrl vss cparasitic c=15f  ; run to the varactor and both pumps
XW2 plate vss cparasitic c=5f
XW3 vmid vss cparasitic c=10f  ; run from the bias block
.ends loop_filter
