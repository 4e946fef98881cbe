* ss_pump sub-sampling charge pump

.subckt ss_pump sample_p sample_n pulse pulse_b ibias vctrl vdd vss

* bias diodes
XMB0 ibias ibias vss vss sg13_lv_nmos w=2u l=1u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 20 uA in, 5 uA a unit
XMPB bias_p ibias vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 5 uA into the PMOS diode
XMPD bias_p bias_p vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* flipped followers onto the degeneration
* The input device runs at a constant 10 uA, so its source copies the held input
* and the whole signal current vd/R flows in the feedback device below it.
XMSP follow_p bias_p vdd vdd sg13_lv_pmos w=2u l=1u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 10 uA
XMSN follow_n bias_p vdd vdd sg13_lv_pmos w=2u l=1u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMIP follow_p sample_p source_p vss sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 0.3u against DIBL
XMIN follow_n sample_n source_n vss sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMFP source_p follow_p vss vss sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; Vgs 0.5 V keeps the input device out of triode
XMFN source_n follow_n vss vss sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRD source_p source_n vss rppd w=0.5u l=40u ; 21 kOhm, gm 26 uA/V through the quarter-size outputs

* n side copy into the PMOS load, p side copy into vdd
* Both copies sit under a device gated by the input, so their drains follow the
* feedback device drains and both inputs see the same capacitance.
XMCN drain_n sample_n copy_n vss sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMGN copy_n follow_n vss vss sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCP vdd sample_p copy_p vss sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMGP copy_p follow_p vss vss sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMLN drain_n drain_n vdd vdd sg13_lv_pmos w=2u l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; short for a fast load pole

* outputs, a quarter of the follower current
XMOP source_out drain_n vdd vdd sg13_lv_pmos w=0.65u l=0.2u as=0.221p ad=0.221p ps=1.98u pd=1.98u ; width sets equal signal gain on both sides
XMON sink_out follow_p vss vss sg13_lv_nmos w=0.25u l=0.3u as=0.085p ad=0.085p ps=1.18u pd=1.18u ; 2.5 uA sink

* replica output held at vctrl
* Its source and sink both carry the n side current, so the balance it finds
* carries no signal, and the same trim is applied to the real output.
XMKP replica_p drain_n vdd vdd sg13_lv_pmos w=0.65u l=0.2u as=0.221p ad=0.221p ps=1.98u pd=1.98u
XKSP replica_p vss replica vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; copies the on switch
XMKN replica_n follow_n vss vss sg13_lv_nmos w=0.25u l=0.3u as=0.085p ad=0.085p ps=1.18u pd=1.18u
XKSN replica_n vdd replica vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRR replica replica_rc vss rhigh w=0.5u l=11u ; 30 kOhm lead for the trim loop
XCR replica_rc vctrl cap_cmim w=36u l=36u ; 1.9 pF, blocks DC so the amplifier offset sees no resistor

* trim sources, same on replica and output
XTPO source_out trim_p vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XTPK replica_p trim_p vdd vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XTNO sink_out trim_n vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XTNK replica_n trim_n vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* trim amplifier, NMOS input half
* Each half covers one end of the control window. A half whose tail starves
* turns its trim source off, because its output runs to the rail.
XANT tail_an ibias vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 5 uA
XAN1 load_an replica tail_an vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XAN2 trim_p vctrl tail_an vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XAN3 load_an load_an vdd vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XAN4 trim_p load_an vdd vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCTP trim_p vdd cap_cmim w=10u l=10u ; 150 fF, trim loop pole

* trim amplifier, PMOS input half
XAPT tail_ap bias_p vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 5 uA
XAP1 load_ap replica tail_ap vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XAP2 trim_n vctrl tail_ap vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XAP3 load_ap load_ap vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XAP4 trim_n load_ap vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCTN trim_n vss cap_cmim w=10u l=10u

* steering switches
XSPC source_out pulse_b vctrl vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; narrow to keep feedthrough low
XSPD source_out pulse dump vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSNC sink_out pulse vctrl vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSND sink_out pulse_b dump vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* dump follower, NMOS half
* The dump node must sit on vctrl within a few mV, because the steered nodes
* carry their dump voltage into vctrl at each pulse edge.
XMFT tail_fn ibias vss vss sg13_lv_nmos w=2u l=1u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 10 uA
XMF1 load_fn vctrl tail_fn vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMF2 dump dump tail_fn vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMF3 load_fn load_fn vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMF4 dump load_fn vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* dump follower, PMOS half
XMPT tail_fp bias_p vdd vdd sg13_lv_pmos w=2u l=1u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 10 uA
XMF5 load_fp vctrl tail_fp vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMF6 dump dump tail_fp vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMF7 load_fp load_fp vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMF8 dump load_fp vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCD dump vss cap_cmim w=8u l=8u ; 96 fF, absorbs switching kicks

* wire loads
XW1 sample_p vss cparasitic c=0.5f
XW2 sample_n vss cparasitic c=0.5f
XW3 follow_p vss cparasitic c=1f
XW4 follow_n vss cparasitic c=1f
XW5 source_p vss cparasitic c=1f
XW6 source_n vss cparasitic c=1f
XW7 drain_n vss cparasitic c=1f
XW8 replica vss cparasitic c=1f
XW9 source_out vss cparasitic c=1f
XW10 sink_out vss cparasitic c=1f
XW11 dump vss cparasitic c=1f
XW12 vctrl vss cparasitic c=2f
XW13 pulse vss cparasitic c=1f
XW14 pulse_b vss cparasitic c=1f

.ends
