* CML to CMOS output buffer
.subckt output_buffer tank_p tank_n ibias clk_cmos vdd vss

* bias mirror
XMB ibias ibias vss vss sg13_lv_nmos w=1u l=0.26u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 20 uA reference diode
XMT tail ibias vss vss sg13_lv_nmos w=50u l=0.26u ng=20 ad=9.5p as=10.25p pd=57.6u ps=63.2u ; 1 mA first tail
XMT2 tail2 ibias vss vss sg13_lv_nmos w=80u l=0.26u ng=20 ad=15.2p as=16.4p pd=87.6u ps=96.2u ; 1.6 mA second tail
XMA mirror ibias vss vss sg13_lv_nmos w=1u l=0.26u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPA mirror mirror vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPB gate_bias mirror vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 20 uA into the replica

* input gate bias
* The tank is AC coupled because its common mode (0.6 V at the low end) leaves
* the tail in triode. The gates sit at a replica Vgs plus 0.3 V of tail headroom.
XMR gate_bias gate_bias replica vss sg13_lv_nmos w=0.32u l=0.13u ng=1 ad=0.1088p as=0.1088p pd=1.32u ps=1.32u ; first pair at 1/25
XRR replica vss vss rppd w=1u l=60u ; 15.6 kOhm, 0.3 V at 20 uA
XRG1 gate_bias gate_p vss rhigh w=0.5u l=10u
XRG2 gate_bias gate_n vss rhigh w=0.5u l=10u
XCI1 tank_p gate_p cap_cmim w=6u l=6u ; 54 fF, bottom plate on the gate side
XCI2 tank_n gate_n cap_cmim w=6u l=6u

* first CML stage
XM1 cml_n gate_p tail vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
XM2 cml_p gate_n tail vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
XR1 vdd cml_n vss rppd w=2u l=4u ; 560 Ohm
XR2 vdd cml_p vss rppd w=2u l=4u

* second CML stage
XM3 out_n cml_p tail2 vss sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u
XM4 out_p cml_n tail2 vss sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u
XR3 vdd out_n vss rppd w=2u l=3.5u ; 490 Ohm, 0.8 V full swing
XR4 vdd out_p vss rppd w=2u l=3.5u

* AC coupling to the converter
XC1 bias_p out_n cap_cmim w=6u l=6u
XC2 bias_n out_p cap_cmim w=6u l=6u

* self-biased first inverters
XRF1P stage1_p bias_p vss rhigh w=0.5u l=7u ; 19 kOhm, corner 200 MHz
XRF1N stage1_n bias_n vss rhigh w=0.5u l=7u
XN1P stage1_p bias_p vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
XP1P stage1_p bias_p vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2 ad=0.855p as=1.53p pd=5.26u ps=10.36u
XN1N stage1_n bias_n vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
XP1N stage1_n bias_n vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2 ad=0.855p as=1.53p pd=5.26u ps=10.36u

* first cross-coupled pair
XNL1A stage1_n stage1_p vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; a tenth of the inverter
XPL1A stage1_n stage1_p vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u
XNL1B stage1_p stage1_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPL1B stage1_p stage1_n vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u

* second inverters
XN2P stage2_n stage1_p vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XP2P stage2_n stage1_p vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
XN2N stage2_p stage1_n vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XP2N stage2_p stage1_n vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u

* second cross-coupled pair
XNL2A stage2_n stage2_p vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPL2A stage2_n stage2_p vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNL2B stage2_p stage2_n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPL2B stage2_p stage2_n vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* output drivers
XN3P clk_cmos stage2_n vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u ; 25 fF at 6.4 GHz
XP3P clk_cmos stage2_n vdd vdd sg13_lv_pmos w=9u l=0.13u ng=4 ad=1.71p as=2.385p pd=10.52u ps=15.62u ; ratio sets duty at typical
XN3N clock_dummy stage2_p vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
XP3N clock_dummy stage2_p vdd vdd sg13_lv_pmos w=9u l=0.13u ng=4 ad=1.71p as=2.385p pd=10.52u ps=15.62u

* Load the complementary driver like clk_cmos to keep both branches in step.
XCD clock_dummy vss cap_cmim w=4.1u l=4.1u

* wire loads
XW1 tank_p vss cparasitic c=2f
XW2 tank_n vss cparasitic c=2f
XW3 gate_p vss cparasitic c=3f
XW4 gate_n vss cparasitic c=3f
XW5 cml_p vss cparasitic c=2f
XW6 cml_n vss cparasitic c=2f
XW7 out_p vss cparasitic c=4f
XW8 out_n vss cparasitic c=4f
XW9 stage1_p vss cparasitic c=1f
XW10 stage1_n vss cparasitic c=1f
XW11 stage2_p vss cparasitic c=1f
XW12 stage2_n vss cparasitic c=1f
XW13 clk_cmos vss cparasitic c=2f
XW14 clock_dummy vss cparasitic c=2f
XW15 tail vss cparasitic c=2f
XW16 tail2 vss cparasitic c=2f
.ends output_buffer
