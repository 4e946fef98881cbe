* alsspll helper charge pump
.subckt helper_pump up dn helper_en fb ibias vctrl vdd vss

* hold the enable to the fall of fb
* The logic drops helper_en about 0.4 to 0.7 ns after a rising fb edge, where an enable falling
* at the leading edge of a pfd pulse lets a part-formed pulse through (37 fC at slow). The
* flop keeps the pump on until fb falls, mid-cycle and clear of the pulses. Its clear
* follows helper_en through an RC 5 to 7.5 ns late, so the pump is off in the operating
* point and goes off even with fb stopped.
Xfb_b fb_b fb vdd vss sg13g2_inv_1  ; smallest kit inverter, one flop clock on fb
Xhold hold hold_n fb_b helper_en clear_b vdd vss sg13g2_dfrbp_1  ; kit flop, takes helper_en at the fall of fb
XRclear helper_en clear_rc vss rhigh w=0.5u l=37u  ; 100 kOhm, with the 74 fF below a clear 5.4 ns (fast) to 7.4 ns (slow) after helper_en
XCclear clear_rc vss cap_cmim w=7u l=7u  ; 74 fF
Xclear clear_b clear_rc vdd vss sg13g2_buf_1  ; squares the RC edge for the flop's reset
Xon on helper_en hold vdd vss sg13g2_or2_1  ; rises with helper_en, falls with the flop

* enable and clamp timing
* The clamps close in the same stage as the vctrl switches open.
Xen_b en_b on vdd vss sg13g2_inv_1
Xen en en_b vdd vss sg13g2_inv_1
Xclamp_d clamp_d en vdd vss sg13g2_inv_1
Xclamp_b clamp_b clamp_d vdd vss sg13g2_inv_1
Xclamp clamp clamp_b vdd vss sg13g2_inv_1

* up steering drives
* Each path starts on an inverter, because at slow a 100 ps pulse arrives as a triangle
* that a nand2 stack only half follows; the enable nand2 then sees a full-swing edge.
* The vctrl path is one stage longer than the dump path, so the source node is briefly
* stranded at the leading edge and its charge goes to vctrl.
Xup_n up_n up vdd vss sg13g2_inv_2  ; the only load on up, drives two nand2_2 inputs
Xup_p up_p up_n vdd vss sg13g2_inv_2  ; restores polarity with a full-swing edge
Xup_nand up_nand up_p en vdd vss sg13g2_nand2_2  ; x2 so its stacked pull-down keeps up with a 100 ps pulse
Xup_on_d up_on_d up_nand vdd vss sg13g2_inv_2  ; fan-out of two into the inv_4
Xup_on up_on_b up_on_d vdd vss sg13g2_inv_4  ; full swing on the 8 um switch gate within 40 ps at slow
Xup_dump_nand up_dump_nand up_n en vdd vss sg13g2_nand2_2  ; same as the vctrl path
Xup_dump_d up_dump_d up_dump_nand vdd vss sg13g2_inv_2
Xup_dump up_dump_b up_dump_d vdd vss sg13g2_inv_4

* down steering drives
Xdn_n dn_n dn vdd vss sg13g2_inv_2  ; the only load on dn, as on the up side
Xdn_p dn_p dn_n vdd vss sg13g2_inv_2
Xdn_nand dn_nand dn_p en vdd vss sg13g2_nand2_2
Xdn_on dn_on dn_nand vdd vss sg13g2_inv_4  ; drives the 8 um NMOS switch
Xdn_dump_nand dn_dump_nand dn_n en vdd vss sg13g2_nand2_2
Xdn_dump dn_dump dn_dump_nand vdd vss sg13g2_inv_4

* bias input, cut while disabled
XMBS ibias en nbias vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; opens the bias path while disabled
XMBC nbias bias_cn nbias_ref vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; low-voltage cascode, same as the outputs
XMB0 nbias_ref nbias vss vss sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; 20 uA, Vds about 0.17 V
XMBO nbias en_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; holds the NMOS mirrors off

* cascode gate biases
XMGN bias_cn pbias vdd vdd sg13_lv_pmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; 20 uA into the cascode diode
XMGND bias_cn bias_cn vss vss sg13_lv_nmos w=3u l=2u as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; long diode, main Vds 0.14 to 0.22 V
XMGP bias_cp nbias vss vss sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; 20 uA into the cascode diode
XMGPD bias_cp bias_cp vdd vdd sg13_lv_pmos w=12u l=2u as=4.08p ad=4.08p ps=24.68u pd=24.68u  ; wide diode, main Vsd about 0.18 V at slow

* PMOS reference
XMPN pbias_ncas nbias vss vss sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; 20 uA copy for the PMOS side
XMPNC pbias bias_cn pbias_ncas vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMPC pbias bias_cp pbias_ref vdd sg13_lv_pmos w=24u l=0.3u as=8.16p ad=8.16p ps=48.68u pd=48.68u  ; short L for headroom at the window top
XMPD pbias_ref pbias vdd vdd sg13_lv_pmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; Vsg about 0.55 V at 20 uA
XMPO pbias en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; holds the PMOS mirrors off

* pump sources
XMUP up_cas pbias vdd vdd sg13_lv_pmos w=16u l=1u m=10 as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; 200 uA, x10 of the reference
XMUPC source_out bias_cp up_cas vdd sg13_lv_pmos w=24u l=0.3u m=10 as=8.16p ad=8.16p ps=48.68u pd=48.68u  ; low Vdsat inside the 0.3 V headroom
XMDN dn_cas nbias vss vss sg13_lv_nmos w=8u l=1u m=10 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; 200 uA, x10 of the reference
XMDNC sink_out bias_cn dn_cas vss sg13_lv_nmos w=8u l=0.5u m=10 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; low Vdsat inside the 0.3 V headroom

* steering switches
* The up switch's leakage into vctrl is the gate-edge junction to the n-well, about
* 0.1 nA per um at 125 C and 0.3 V. It scales with width alone, so neither a smaller
* drain nor shared drains help, and the width is set against it.
XSUV source_out up_on_b vctrl vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; 0.84 nA off at 0.3 V and 125 C; at slow the up current at the window top is 6% under mid-window
XSUD source_out up_dump_b dump vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; same as the vctrl switch, so the source node holds its level when steered
XSDV sink_out dn_on vctrl vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; only 0.3 V of Vgs at the window top
XSDD sink_out dn_dump dump vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; same as the vctrl switch

* park the source nodes while disabled
* Source_out goes to vss and sink_out to vdd, so both vctrl switches see their gate rail
* 0.3 V or more beyond either terminal and their channels leak far below 1 nA at 125 C.
XCLU source_out clamp vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; leakage only
XCLD sink_out clamp_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; leakage only

* dump follower, NMOS half
XMFT tail_fn nbias vss vss sg13_lv_nmos w=8u l=1u m=5 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; 100 uA tail
XMF1 load_fn vctrl tail_fn vss sg13_lv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMF2 dump dump tail_fn vss sg13_lv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMF3 load_fn load_fn vdd vdd sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMF4 dump load_fn vdd vdd sg13_lv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* dump follower, PMOS half
XMPT tail_fp pbias vdd vdd sg13_lv_pmos w=16u l=1u m=5 as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; 100 uA tail
XMF5 load_fp vctrl tail_fp vdd sg13_lv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMF6 dump dump tail_fp vdd sg13_lv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMF7 load_fp load_fp vss vss sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMF8 dump load_fp vss vss sg13_lv_nmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XCD dump vss cap_cmim w=37u l=37u  ; 2 pF, carries a 1 ns pulse with 0.1 V of droop

* wire loads
XW1 up vss cparasitic c=1f
XW2 dn vss cparasitic c=1f
XW3 helper_en vss cparasitic c=1f
XW4 nbias vss cparasitic c=5f
XW5 pbias vss cparasitic c=5f
XW6 source_out vss cparasitic c=3f
XW7 sink_out vss cparasitic c=3f
XW8 dump vss cparasitic c=3f
XW9 vctrl vss cparasitic c=5f  ; run to the loop filter
XW10 up_on_b vss cparasitic c=1f
XW11 up_dump_b vss cparasitic c=1f
XW12 dn_on vss cparasitic c=1f
XW13 dn_dump vss cparasitic c=1f
XW14 fb vss cparasitic c=1f
XW15 on vss cparasitic c=1f
.ends helper_pump
