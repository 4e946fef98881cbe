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
XMp1 plate preset vmid vss sg13_lv_nmos w=60u l=0.13u ng=12 as=10.2p ad=10.2p ps=84u pd=84u  ; C1 to vmid within 50 ns at Vgs 0.57 V, slow and cold included
XMp2 vctrl preset vmid vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.4u pd=9.4u  ; C2 alone, small off leakage

* wire loads
XW1 vctrl vss cparasitic c=15f  ; run to the varactor and both pumps
XW2 plate vss cparasitic c=5f
XW3 vmid vss cparasitic c=10f  ; run from the bias block
.ends loop_filter
