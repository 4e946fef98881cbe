* sampler, sub-sampling phase detector
.subckt sampler ref tank_p tank_n sample_p sample_n vdd vss

* sampler gate, transmission gate always on
* 3.2u pair: gate_s follows ref within a few ps, because the PMOS switches open at
* the bottom of the gate edge and a slow edge there cut the detector gain at slow
XTN gate_s vdd ref vss sg13_lv_nmos w=3.2u l=0.13u ng=4 as=0.848p ad=0.608p ps=6.92u pd=4.72u
XTP gate_s vss ref vdd sg13_lv_pmos w=3.2u l=0.13u ng=4 as=0.848p ad=0.608p ps=6.92u pd=4.72u

* dummy gate, inverted ref
* Low trip point (strong NMOS, weak PMOS) on purpose: a PMOS switch turns off near
* the bottom of a rising gate edge and on near the bottom of a falling one, so the
* dummy gate must fall early and rise late to hand the tank over without a gap.
XIN gate_d ref vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XIP gate_d ref vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* couple the tank onto the switch inputs
* The switches sit at 0.78 VDD rather than the tank common mode (0.64 to 0.80 V over
* the corners), so their gate drive no longer follows the oscillator's PMOS pair.
XCCP tank_p in_p cap_cmim w=9.7u l=9.7u  ; 150 fF, passes 0.9 of the tank to the switches
XCCN tank_n in_n cap_cmim w=9.7u l=9.7u
XRIP vb in_p vss rhigh w=0.5u l=7.5u  ; 20k, low enough that the charge shared at each edge moves in_p by a few mV
XRIN vb in_n vss rhigh w=0.5u l=7.5u

* set the switch input level
* 0.78 VDD keeps the peaks of in_p within about 0.25 V over vdd at every corner.
XRT vdd vb vss rhigh w=0.5u l=33u  ; 400k string, 3 uA
XRB vb vss vss rhigh w=0.5u l=117u
XCB vb vss cap_cmim w=12u l=12u  ; 230 fF against the tank's ripple through XRIP and XRIN

* track switches, coupled tank on the shared middle diffusion
* 4u: wider switches load ref through the gate and slowed its edge more than they cut Ron
XSP in_p gate_s sample_p vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p pd=4.76u as=1.36p ps=9.36u
XSN in_n gate_s sample_n vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p pd=4.76u as=1.36p ps=9.36u

* dummy switches, same devices
XDP in_p gate_d dummy_p vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p pd=4.76u as=1.36p ps=9.36u
XDN in_n gate_d dummy_n vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p pd=4.76u as=1.36p ps=9.36u

* holds, 5 fF each
XCSP sample_p vss cap_cmim w=1.775u l=1.775u
XCSN sample_n vss cap_cmim w=1.775u l=1.775u
XCDP dummy_p vss cap_cmim w=1.775u l=1.775u
XCDN dummy_n vss cap_cmim w=1.775u l=1.775u

* ss_pump input copy on the dummies
* 2.06u (6.70 fF) against 6.32 fF that nulled the typical schematic: the copy's MIM
* falls 10% at the fast corner's capacitors while the pump's MOS input does not, and
* the extracted dummy then read 0.25 fF light at fast, so the copy sits above centre.
XCPP dummy_p vss cap_cmim w=2.06u l=2.06u  ; 6.70 fF, the tracked pump input as the tank reads it through the switch
XCPN dummy_n vss cap_cmim w=2.06u l=2.06u

.ends sampler
