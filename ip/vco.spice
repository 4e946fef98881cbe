* LC oscillator core
.subckt vco tank_p tank_n vctrl band0 band1 band2 band3 ibias vdd vss

* mirror the bias into the tail
XMD ibias ibias vss vss sg13_lv_nmos w=2u l=0.26u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 20 uA diode
* The tail gate is filtered at about 0.5 MHz, because the bias block's noise, 150 times
* over in the tail, set the jitter through the former 20 MHz filter. After the bias turns
* on, the gate needs 1.6 to 2.5 us to settle within 0.8 mV. The tank, and clk100 with it,
* starts 0.41 to 0.71 us after the bias, and the sequencer's BIAS state then runs 1.92 us on
* clk100, so the band search begins 2.3 to 2.6 us after the bias, with the gate settled.
XRF ibias bias_gate vss rppd w=1u l=61u  ; about 16 kOhm, adds a fifth to the bias noise power
XCF bias_gate vss cap_cmim w=100u l=100u  ; 15 pF, 0.01 mm2, with the diode's 4 kOhm a 300 ns time constant
XW9 bias_gate vss cparasitic c=20f  ; run to the filter capacitor
XMT tail bias_gate vss vss sg13_lv_nmos w=10u l=0.26u ng=5 m=30 as=2.2p ad=2.2p ps=14.2u pd=14.2u  ; 150 x diode, 3 mA at 0.17 V
XW1 tail vss cparasitic c=5f

* cross-couple the pair
XMN1 tank_p tank_n tail vss sg13_lv_nmos w=96u l=0.13u ng=24 as=19.44p ad=18.24p ps=113.7u pd=105.1u  ; 1.5 mA at Vgs 0.5 V, start-up gm
XMN2 tank_n tank_p tail vss sg13_lv_nmos w=96u l=0.13u ng=24 as=19.44p ad=18.24p ps=113.7u pd=105.1u
XMP1 tank_p tank_n vdd vdd sg13_lv_pmos w=160u l=0.13u ng=40 as=31.6p ad=30.4p ps=183.8u pd=175.2u  ; 1.5 mA at Vgs -0.5 V, sets the common mode
XMP2 tank_n tank_p vdd vdd sg13_lv_pmos w=160u l=0.13u ng=40 as=31.6p ad=30.4p ps=183.8u pd=175.2u
XW2 tank_p vss cparasitic c=10f  ; tank run from pair to bank and coil
XW3 tank_n vss cparasitic c=10f

* trim the tank capacitance
XCT tank_p tank_n cap_cmim w=6.4u l=6.4u  ; 62 fF, puts band 0 at 6.9 GHz

* divide the varactor bias levels
XRB1 vdd bias_mid vss rhigh w=0.5u l=6.4u  ; bias_mid about 0.87 VDD
XRB2 bias_mid bias_low vss rhigh w=0.5u l=13.6u  ; bias_low about 0.58 VDD
XRB3 bias_low vss vss rhigh w=0.5u l=28u  ; 8 uA through the string

* bias one varactor section at VDD
XCV1P tank_p var_hi_p cap_cmim w=12u l=12u  ; 218 fF, 3 x section Cmax
XCV1N tank_n var_hi_n cap_cmim w=12u l=12u
XRV1P vdd var_hi_p vss rhigh w=0.5u l=20u  ; about 60 kOhm, light load on the tank
XRV1N vdd var_hi_n vss rhigh w=0.5u l=20u
XMV1P vctrl var_hi_p vctrl vss sg13_lv_nmos w=8u l=0.5u ng=8 rfmode=1 as=1.82p ad=1.52p ps=13.64u pd=11.04u  ; 70 fF Cmax, gain at the top of the window
XMV1N vctrl var_hi_n vctrl vss sg13_lv_nmos w=8u l=0.5u ng=8 rfmode=1 as=1.82p ad=1.52p ps=13.64u pd=11.04u

* bias a second section at bias_mid
XCV2P tank_p var_mid_p cap_cmim w=12u l=12u
XCV2N tank_n var_mid_n cap_cmim w=12u l=12u
XRV2P bias_mid var_mid_p vss rhigh w=0.5u l=20u
XRV2N bias_mid var_mid_n vss rhigh w=0.5u l=20u
XMV2P vctrl var_mid_p vctrl vss sg13_lv_nmos w=4u l=0.5u ng=4 rfmode=1 as=1.06p ad=0.76p ps=8.12u pd=5.52u  ; 35 fF Cmax, kept small against the mid-window peak
XMV2N vctrl var_mid_n vctrl vss sg13_lv_nmos w=4u l=0.5u ng=4 rfmode=1 as=1.06p ad=0.76p ps=8.12u pd=5.52u

* bias a third section at bias_low
XCV3P tank_p var_low_p cap_cmim w=12u l=12u
XCV3N tank_n var_low_n cap_cmim w=12u l=12u
XRV3P bias_low var_low_p vss rhigh w=0.5u l=20u
XRV3N bias_low var_low_n vss rhigh w=0.5u l=20u
XMV3P vctrl var_low_p vctrl vss sg13_lv_nmos w=6u l=0.5u ng=6 rfmode=1 as=1.44p ad=1.14p ps=10.88u pd=8.28u  ; 53 fF Cmax, gain at the bottom of the window
XMV3N vctrl var_low_n vctrl vss sg13_lv_nmos w=6u l=0.5u ng=6 rfmode=1 as=1.44p ad=1.14p ps=10.88u pd=8.28u
XW4 vctrl vss cparasitic c=5f

* switch bank bit 0
XCB0P tank_p bank0_p cap_cmim w=4.2u l=4.2u  ; 27 fF MIM, about 22 fF switched
XCB0N tank_n bank0_n cap_cmim w=4.2u l=4.2u
XMS0 bank0_p band0 bank0_n vss sg13_lv_nmos w=8u l=0.13u ng=4 m=1 as=2.12p ad=1.52p ps=14.12u pd=9.52u  ; 8 um per LSB, sized against its off capacitance
XMD0P bank0_p band0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; holds the plate at vss when on
XMD0N bank0_n band0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMU0P bank0_p band0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; holds the plate at vdd when off, less junction capacitance
XMU0N bank0_n band0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* switch bank bit 1
XCB1P tank_p bank1_p cap_cmim w=8.4u l=4.2u
XCB1N tank_n bank1_n cap_cmim w=8.4u l=4.2u
XMS1 bank1_p band1 bank1_n vss sg13_lv_nmos w=8u l=0.13u ng=4 m=2 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMD1P bank1_p band1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMD1N bank1_n band1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMU1P bank1_p band1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMU1N bank1_n band1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* switch bank bit 2
XCB2P tank_p bank2_p cap_cmim w=8.4u l=8.4u
XCB2N tank_n bank2_n cap_cmim w=8.4u l=8.4u
XMS2 bank2_p band2 bank2_n vss sg13_lv_nmos w=8u l=0.13u ng=4 m=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMD2P bank2_p band2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMD2N bank2_n band2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMU2P bank2_p band2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMU2N bank2_n band2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* switch bank bit 3
XCB3P tank_p bank3_p cap_cmim w=16.8u l=8.4u
XCB3N tank_n bank3_n cap_cmim w=16.8u l=8.4u
XMS3 bank3_p band3 bank3_n vss sg13_lv_nmos w=8u l=0.13u ng=4 m=8 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMD3P bank3_p band3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMD3N bank3_n band3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMU3P bank3_p band3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMU3N bank3_n band3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* load the band control runs
XW5 band0 vss cparasitic c=2f
XW6 band1 vss cparasitic c=2f
XW7 band2 vss cparasitic c=2f
XW8 band3 vss cparasitic c=2f
.ends vco
