* sampler, sub-sampling phase detector
.subckt sampler ref tank_p tank_n sample_p sample_n vdd vss

* sampler gate, transmission gate always on
* 0.8u pair: its RC delay sets the gate_s edge against the inverter, 8 ps gaps at typ
XTN gate_s vdd ref vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XTP gate_s vss ref vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* dummy gate, inverted ref
* Low trip point (strong NMOS, weak PMOS) on purpose: a PMOS switch turns off near
* the bottom of a rising gate edge and on near the bottom of a falling one, so the
* dummy gate must fall early and rise late to hand the tank over without a gap.
XIN gate_d ref vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XIP gate_d ref vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* track switches, tank on the shared middle diffusion
* 4u: widest that keeps the tank load near 11.5 fF a side, Ron about 2.9k at 0.65 V
XSP tank_p gate_s sample_p vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p pd=4.76u as=1.36p ps=9.36u
XSN tank_n gate_s sample_n vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p pd=4.76u as=1.36p ps=9.36u

* dummy switches, same devices
XDP tank_p gate_d dummy_p vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p pd=4.76u as=1.36p ps=9.36u
XDN tank_n gate_d dummy_n vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p pd=4.76u as=1.36p ps=9.36u

* holds, 5 fF each
XCSP sample_p vss cap_cmim w=1.775u l=1.775u
XCSN sample_n vss cap_cmim w=1.775u l=1.775u
XCDP dummy_p vss cap_cmim w=1.775u l=1.775u
XCDN dummy_n vss cap_cmim w=1.775u l=1.775u

* ss_pump input copy on the dummies
XCPP dummy_p vss cap_cmim w=1.855u l=1.855u  ; 5.44 fF, the pump input at 1 GHz
XCPN dummy_n vss cap_cmim w=1.855u l=1.855u

* wire estimates
XW1 gate_s vss cparasitic c=1f
XW2 gate_d vss cparasitic c=1f
XW3 tank_p vss cparasitic c=1f
XW4 tank_n vss cparasitic c=1f
XW5 sample_p vss cparasitic c=0.3f
XW6 sample_n vss cparasitic c=0.3f
XW7 dummy_p vss cparasitic c=0.3f
XW8 dummy_n vss cparasitic c=0.3f
.ends sampler
