* CML to CMOS output buffer
.subckt output_buffer tank_p tank_n ibias clk_cmos vdd vss

* bias mirrors
XMB ibias ibias vss vss sg13_lv_nmos w=1u l=0.26u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 20 uA reference diode
XMT1 tail1 ibias vss vss sg13_lv_nmos w=90u l=0.26u ng=18 ad=17.1p as=18.6p pd=96.84u ps=107.4u ; 1.8 mA first tail
XMA mirror ibias vss vss sg13_lv_nmos w=1u l=0.26u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPA mirror mirror vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPB gate_bias mirror vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 20 uA into the first replica
XPC stage2_bias mirror vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 20 uA into the second replica
XPD stage3_bias mirror vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 40 uA into the third replica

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
* The second and third pairs are AC coupled as well and biased from their own
* replicas, so their tails can be small resistors and the outputs can swing
* below 0.5 V.
XMS stage2_bias stage2_bias replica2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; 40 uA/um, as the pair
XRS replica2 vss vss rppd w=1u l=28u ; 7.3 kOhm, 0.15 V at 20 uA
XRG3 stage2_bias stage2_p vss rhigh w=0.5u l=10u
XRG4 stage2_bias stage2_n vss rhigh w=0.5u l=10u
XCS1 cml_p stage2_p cap_cmim w=14u l=14u ; 294 fF, 0.9 of the swing reaches the gate
XCS2 cml_n stage2_n cap_cmim w=14u l=14u

* second CML stage
* Run the pair at half the third stage's current density for gain. At slow it
* gives 1.7 at 6.9 GHz, against 1.3 for the third stage.
XM3 out_n stage2_p tail2 vss sg13_lv_nmos w=24u l=0.13u ng=8 ad=4.56p as=5.46p pd=27.04u ps=33.64u ; 43 uA/um at typical
XM4 out_p stage2_n tail2 vss sg13_lv_nmos w=24u l=0.13u ng=8 ad=4.56p as=5.46p pd=27.04u ps=33.64u
XR3 vdd out_n vss rppd w=1.6u l=3.5u ; 570 Ohm, light load only
XR4 vdd out_p vss rppd w=1.6u l=3.5u
XRT tail2 vss vss rppd w=3.1u l=1u ; 84 Ohm, 2.1 mA at typical

* third stage gate bias
XMS3 stage3_bias stage3_bias replica3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; 80 uA/um, as the pair
XRS3 replica3 vss vss rppd w=1u l=14u ; 3.6 kOhm, 0.15 V at 40 uA
XRG5 stage3_bias stage3_p vss rhigh w=0.5u l=10u
XRG6 stage3_bias stage3_n vss rhigh w=0.5u l=10u
XCS3 out_p stage3_p cap_cmim w=16u l=16u ; 384 fF, 0.9 of the swing reaches the gate
XCS4 out_n stage3_n cap_cmim w=16u l=16u

* third CML stage
XM5 last_n stage3_p tail3 vss sg13_lv_nmos w=24u l=0.13u ng=8 ad=4.56p as=5.46p pd=27.04u ps=33.64u ; 86 uA/um at typical
XM6 last_p stage3_n tail3 vss sg13_lv_nmos w=24u l=0.13u ng=8 ad=4.56p as=5.46p pd=27.04u ps=33.64u
XR5 vdd last_n vss rppd w=3.8u l=3.5u ; 240 Ohm, 1 V of tail current times load
XR6 vdd last_p vss rppd w=3.8u l=3.5u
XRT3 tail3 vss vss rppd w=6.8u l=1u ; 38 Ohm, 4.2 mA at typical

* driver gate bias
* Each NMOS driver takes the CML output directly, so its gate reaches nearly VDD.
* Each PMOS gate is AC coupled and held at about 0.6 of the output average by
* rhigh, so it swings close to ground, and a duty error moves it back.
XC1 last_n drive_p cap_cmim w=17u l=17u ; 434 fF, 0.9 of the swing reaches the gate
XC2 last_p drive_n cap_cmim w=8.5u l=8.5u
XRF1 clk_cmos drive_p vss rhigh w=0.5u l=10u
XRF2 clock_dummy drive_n vss rhigh w=0.5u l=10u
XRD1 drive_p vss vss rhigh w=0.5u l=15u ; ratio trims the duty cycle
XRD2 drive_n vss vss rhigh w=0.5u l=15u

* split-level drivers
XN3P clk_cmos last_n vss vss sg13_lv_nmos w=21u l=0.13u ng=4 ad=3.99p as=5.565p pd=22.52u ps=33.62u ; 71 fF in 35 ps at slow
XP3P clk_cmos drive_p vdd vdd sg13_lv_pmos w=34u l=0.13u ng=4 ad=6.46p as=9.01p pd=35.52u ps=53.12u ; ratio sets the duty with XRD1
XN3N clock_dummy last_p vss vss sg13_lv_nmos w=5.25u l=0.13u ng=2 ad=0.9975p as=1.785p pd=6.01u ps=11.86u ; quarter scale
XP3N clock_dummy drive_n vdd vdd sg13_lv_pmos w=8.5u l=0.13u ng=2 ad=1.615p as=2.89p pd=9.26u ps=18.36u

* The complementary driver is a quarter of the main one, so its load is a
* quarter of clk_cmos to keep both branches in step.
XCD clock_dummy vss cap_cmim w=2.2u l=2.2u ; 8 fF

* output keepers
XNK3A clk_cmos clock_dummy vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u ; larger keepers slow the edges at slow
XPK3A clk_cmos clock_dummy vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
XNK3B clock_dummy clk_cmos vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XPK3B clock_dummy clk_cmos vdd vdd sg13_lv_pmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u

* wire loads
XW1 tank_p vss cparasitic c=2f
XW2 tank_n vss cparasitic c=2f
XW3 gate_p vss cparasitic c=4f
XW4 gate_n vss cparasitic c=4f
XW5 cml_p vss cparasitic c=3f
XW6 cml_n vss cparasitic c=3f
XW7 stage2_p vss cparasitic c=2f
XW8 stage2_n vss cparasitic c=2f
XW9 out_p vss cparasitic c=3f
XW10 out_n vss cparasitic c=3f
XW11 stage3_p vss cparasitic c=2f
XW12 stage3_n vss cparasitic c=2f
XW13 last_p vss cparasitic c=3f
XW14 last_n vss cparasitic c=4f
XW15 drive_p vss cparasitic c=3f
XW16 drive_n vss cparasitic c=2f
XW17 clk_cmos vss cparasitic c=2f
XW18 clock_dummy vss cparasitic c=2f
XW19 tail1 vss cparasitic c=2f
XW20 tail2 vss cparasitic c=2f
XW21 tail3 vss cparasitic c=2f
.ends output_buffer
