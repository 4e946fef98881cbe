* alsspll bias reference
.subckt bias en preset ibias_vco ibias_buffer ibias_ss ibias_helper vmid vb_xo vdd vss

* invert controls
XMenp en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; drives four small gates
XMenn en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMprp preset_b preset vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMprn preset_b preset vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; pulls the 60u switch gate in 1 ns

* constant-gm core
XM1 ngate ngate vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; same as the consumer diode, so the mirror Vds match
XM2 pgate ngate nsource vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=0.68u ps=9.36u ; K = 4
XR1 nsource vss vss rppd w=1u l=26u ; 6.8k sets 20 uA at typical
XM3 pgate pgate vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=0.68u ps=9.36u ; Vsg 0.6 V at 20 uA, L for output resistance
XM4 ngate pgate vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=0.68u ps=9.36u
XC1 pgate vdd cap_cmim w=18u l=18u ; 0.5 pF, holds the mirror gates against supply steps
XW1 pgate vss cparasitic c=10f

* start-up
* The kick discharges pgate into nsource rather than ngate. Once running, nsource sits
* above the start node, so the kick is reverse biased and leaks nothing even at fast 125 C.
XMs1 start en_b vdd vdd sg13_lv_pmos w=0.5u l=10u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; about 1 uA pull-up
XMs2 start ngate vss vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; a quarter of XM1, trips near the final ngate
XMs3 pgate start nsource vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; strong kick, start-up within 50 ns
XMs4 start en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* clamp the core off
XMo1 pgate en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMo2 ngate en_b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* output mirrors
XM5 ibias_vco pgate vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=0.68u ps=9.36u ; copies of XM4
XM6 ibias_buffer pgate vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=0.68u ps=9.36u
XM7 ibias_ss pgate vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=0.68u ps=9.36u
XM8 ibias_helper pgate vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=0.68u ps=9.36u
XW2 ibias_vco vss cparasitic c=20f
XW3 ibias_buffer vss cparasitic c=20f
XW4 ibias_ss vss cparasitic c=20f
XW5 ibias_helper vss cparasitic c=20f

* crystal gate bias
XM9 xo_diode pgate vdd vdd sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 5 uA
XM10 xo_diode xo_diode vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; the crystal NMOS's length, so vb_xo follows its threshold
XR2 xo_diode vb_xo vss rhigh w=1u l=15u ; 20k source
XW6 vb_xo vss cparasitic c=10f

* weak mid-supply divider
XMd1 divider_top en_b vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; Ron well under 1% of the divider
XR3 divider_top vmid vss rhigh w=0.5u l=18.5u ; 50k, 12 uA keeps leakage errors small
XR4 vmid divider_bottom vss rhigh w=0.5u l=18.5u
XMd2 divider_bottom en vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMd3 vmid en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XW7 vmid vss cparasitic c=30f

* strong divider for presets
* A switched divider stands in for an amplifier, because a differential pair at VDD/2 leaves
* no room for a 1 mA tail at 1.14 V and -40 C. Its ratio matches the weak divider.
XMp1 strong_top preset_b vdd vdd sg13_lv_pmos w=60u l=0.13u ng=6 ad=10.2p as=13.6p pd=2.04u ps=22.72u ; Ron about 25 Ohm
XR5 strong_top vmid vss rppd w=10u l=17.7u ; 500 Ohm less the PMOS Ron excess
XR6 vmid strong_bottom vss rppd w=10u l=18u ; 250 Ohm Thevenin, tau 8 ns on 27 pF
XMp2 strong_bottom preset vss vss sg13_lv_nmos w=24u l=0.13u ng=4 ad=4.08p as=6.12p pd=1.36u ps=14.04u ; Ron about 20 Ohm
XW8 strong_top vss cparasitic c=20f
XW9 strong_bottom vss cparasitic c=20f
.ends bias
