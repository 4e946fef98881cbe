* CML to CMOS output buffer
.subckt output_buffer tank_p tank_n ibias clk_cmos vdd vss

* bias mirrors
XMB ibias ibias vss vss sg13_lv_nmos w=1u l=0.26u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 20 uA reference diode
XMT1 tail1 ibias vss vss sg13_lv_nmos w=90u l=0.26u ng=18 ad=17.1p as=18.6p pd=96.84u ps=107.4u ; 1.8 mA first tail
XMA mirror ibias vss vss sg13_lv_nmos w=1u l=0.26u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPA mirror mirror vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPB gate_bias mirror vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 20 uA into the first replica
XPC stage2_bias mirror vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 40 uA into the second replica

* input gate bias
* The tank is AC coupled and the gates sit at a replica Vgs plus 0.31 V, near
* VDD - 0.2 V, because the tank common mode would leave the tail in triode.
XMR gate_bias gate_bias replica vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; 1/24 of one input device
XRR replica vss vss rppd w=1u l=60u ; 15.6 kOhm, 0.31 V at 20 uA
XRG1 gate_bias gate_p vss rhigh w=0.5u l=10u
XRG2 gate_bias gate_n vss rhigh w=0.5u l=10u
XCI1 tank_p gate_p cap_cmim w=7u l=7u ; 74 fF, 21 fF seen from the tank
XCI2 tank_n gate_n cap_cmim w=7u l=7u

* first CML stage
XM1 cml_n gate_p tail1 vss sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u ; widest within the input limit
XM2 cml_p gate_n tail1 vss sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u
XR1 vdd cml_n vss rppd w=3u l=3.5u ; 330 Ohm, 0.5 V swing at slow
XR2 vdd cml_p vss rppd w=3u l=3.5u

* second stage gate bias
* The second pair is AC coupled as well and biased from its own replica, so its
* tail can be a small resistor and the outputs can swing below 0.5 V.
XMS stage2_bias stage2_bias replica2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; 1/96 of the pair width
XRS replica2 vss vss rppd w=1u l=14u ; 3.7 kOhm
XRG3 stage2_bias stage2_p vss rhigh w=0.5u l=10u
XRG4 stage2_bias stage2_n vss rhigh w=0.5u l=10u
XCS1 cml_p stage2_p cap_cmim w=12u l=12u ; 216 fF, 0.8 of the swing reaches the gate
XCS2 cml_n stage2_n cap_cmim w=12u l=12u

* second CML stage
XM3 out_n stage2_p tail2 vss sg13_lv_nmos w=24u l=0.13u ng=8 ad=4.56p as=5.46p pd=27.04u ps=33.64u ; 4.3 mA pair at typical
XM4 out_p stage2_n tail2 vss sg13_lv_nmos w=24u l=0.13u ng=8 ad=4.56p as=5.46p pd=27.04u ps=33.64u
XR3 vdd out_n vss rppd w=5u l=3.5u ; 200 Ohm, outputs at 0.45 to 1.05 V
XR4 vdd out_p vss rppd w=5u l=3.5u
XRT tail2 vss vss rppd w=12u l=1u ; 28 Ohm tail, 0.12 V

* driver gate bias
* Each NMOS driver takes the CML output directly, so its gate reaches nearly VDD.
* Each PMOS gate is AC coupled and held at about half the output average by
* rhigh, so it swings close to ground, and a duty error moves it back.
XC1 out_n drive_p cap_cmim w=11u l=11u ; 180 fF, 0.85 of the swing reaches the gate
XC2 out_p drive_n cap_cmim w=11u l=11u
XRF1 clk_cmos drive_p vss rhigh w=0.5u l=10u
XRF2 clock_dummy drive_n vss rhigh w=0.5u l=10u
XRD1 drive_p vss vss rhigh w=0.5u l=9u ; ratio trims the duty cycle
XRD2 drive_n vss vss rhigh w=0.5u l=9u

* split-level drivers
XN3P clk_cmos out_n vss vss sg13_lv_nmos w=11u l=0.13u ng=4 ad=2.09p as=2.915p pd=12.52u ps=18.62u ; 46 fF in 22 ps at typical
XP3P clk_cmos drive_p vdd vdd sg13_lv_pmos w=13u l=0.13u ng=4 ad=2.47p as=3.445p pd=14.52u ps=21.62u ; ratio sets the duty with XRD1
XN3N clock_dummy out_p vss vss sg13_lv_nmos w=11u l=0.13u ng=4 ad=2.09p as=2.915p pd=12.52u ps=18.62u
XP3N clock_dummy drive_n vdd vdd sg13_lv_pmos w=13u l=0.13u ng=4 ad=2.47p as=3.445p pd=14.52u ps=21.62u

* Load the complementary driver like clk_cmos to keep both branches in step.
XCD clock_dummy vss cap_cmim w=5.3u l=5.3u ; 42 fF

* output keepers
XNK3A clk_cmos clock_dummy vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u ; a fourteenth of the driver
XPK3A clk_cmos clock_dummy vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 ad=0.476p as=0.476p pd=3.48u ps=3.48u
XNK3B clock_dummy clk_cmos vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XPK3B clock_dummy clk_cmos vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 ad=0.476p as=0.476p pd=3.48u ps=3.48u

* wire loads
XW1 tank_p vss cparasitic c=2f
XW2 tank_n vss cparasitic c=2f
XW3 gate_p vss cparasitic c=4f
XW4 gate_n vss cparasitic c=4f
XW5 cml_p vss cparasitic c=3f
XW6 cml_n vss cparasitic c=3f
XW7 out_p vss cparasitic c=5f
XW8 out_n vss cparasitic c=5f
XW9 drive_p vss cparasitic c=4f
XW10 drive_n vss cparasitic c=4f
XW11 clk_cmos vss cparasitic c=2f
XW12 clock_dummy vss cparasitic c=2f
XW13 tail1 vss cparasitic c=2f
XW14 tail2 vss cparasitic c=2f
.ends output_buffer
