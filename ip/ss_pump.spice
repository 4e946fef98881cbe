* ss_pump sub-sampling charge pump

.subckt ss_pump sample_p sample_n pulse pulse_b ibias vctrl vdd vss

* references
* Each reference device sits under a cascode like its copies, so it copies at
* the copies' drain voltage (about 0.25 V under the NMOS cascodes and over the
* PMOS ones) and the fold, tail and sink currents balance without a trim.
XMBC ibias casn ref_n vss sg13_lv_nmos w=4u l=0.5u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 20 uA in
XMB0 ref_n ibias vss vss sg13_lv_nmos w=4u l=2u m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 5 uA a unit, 2u against channel-length modulation
XMPB pref_n ibias vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 5 uA into the PMOS reference
XMPK bias_p casn pref_n vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPC bias_p casp ref_p vdd sg13_lv_pmos w=1.33u l=0.3u as=0.45p ad=0.45p ps=3.34u pd=3.34u ; a third of the fold cascode at a third of its current
XMPD ref_p bias_p vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 5 uA a PMOS unit, small for a light fold node

* cascode gates
* Weak diodes put casp about 0.8 V under vdd and casn about 0.6 V over vss.
XMCB casp ibias vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 5 uA
XMCD casp casp vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCCB casp vdd cap_cmim w=5u l=5u ; 40 fF, holds the gate against the fold nodes
XMNB casn bias_p vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 5 uA
XMND casn casn vss vss sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCNB casn vss cap_cmim w=5u l=5u ; 40 fF

* degenerated input pair
* The tails run all the time, so the sources never float and the pair has
* settled from tracking before the pulse.
XM1 fold_p sample_p source_p vss sg13_lv_nmos w=4u l=0.3u ng=2 as=0.76p ad=0.68p ps=4.76u pd=4.68u ; bootstrapped, small input capacitance
XM2 fold_n sample_n source_n vss sg13_lv_nmos w=4u l=0.3u ng=2 as=0.76p ad=0.68p ps=4.76u pd=4.68u
XRD source_p source_n vss rppd w=0.5u l=107u ; 55 kOhm, about 12.5 uA/V with the pair's 2/gm, so the loop is centred on the 27.5 mV/ps that the detector gives in the loop

* cascoded tails
* The output is one side's current, so a tail that moves with its drain turns
* the held common mode into output current. The held common mode sits near
* 0.95 V and moves about 8 mV/ps with the tank phase. Plain 2u tails turned it
* into 3.5 uA/V of output current, the cascodes into about 0.2 uA/V. They need
* about 0.85 V of input common mode at slow.
XMT1 tail_p ibias vss vss sg13_lv_nmos w=4u l=2u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 10 uA
XMT2 tail_n ibias vss vss sg13_lv_nmos w=4u l=2u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMKT1 source_p casn tail_p vss sg13_lv_nmos w=4u l=0.5u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; as the sink cascodes
XMKT2 source_n casn tail_n vss sg13_lv_nmos w=4u l=0.5u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* folded cascodes
* Folding keeps the pair's drains near vdd, because vctrl goes down to 0.3 V.
XMF1 fold_p bias_p vdd vdd sg13_lv_pmos w=20u l=1u ng=5 as=4.08p ad=2.72p ps=8.16u pd=5.44u ; 25 uA, 15 uA left with the pair balanced; 4u fingers as the reference
XMF2 fold_n bias_p vdd vdd sg13_lv_pmos w=20u l=1u ng=5 as=4.08p ad=2.72p ps=8.16u pd=5.44u
XMC1 out_p casp fold_p vdd sg13_lv_pmos w=4u l=0.3u ng=2 as=0.76p ad=0.68p ps=4.76u pd=4.68u
XMC2 out_n casp fold_n vdd sg13_lv_pmos w=4u l=0.3u ng=2 as=0.76p ad=0.68p ps=4.76u pd=4.68u
XMS1 sink_p ibias vss vss sg13_lv_nmos w=4u l=2u m=3 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 15 uA, balances the cascode
XMS2 sink_n ibias vss vss sg13_lv_nmos w=4u l=2u m=3 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMK1 out_p casn sink_p vss sg13_lv_nmos w=4u l=0.5u m=3 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; the sinks see vctrl, 0.3 to 0.9 V
XMK2 out_n casn sink_n vss sg13_lv_nmos w=4u l=0.5u m=3 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* steering
* out_n carries +gm (sample_p - sample_n) and goes to vctrl for the pulse alone.
* out_p carries the opposite current and stays on dump.
XSCN out_n pulse vctrl vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small, charge injection under 0.1 fC
XSCP out_n pulse_b vctrl vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSDN out_n pulse_b dump vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSDP out_n pulse dump vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSKN out_p vdd dump vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; always on, loads out_p as out_n
XSKP out_p vss dump vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* dump follower, NMOS half
* dump must sit on vctrl within a few mV, because out_n carries the dump
* voltage into vctrl at each pulse edge.
XMFT tail_fn ibias vss vss sg13_lv_nmos w=4u l=2u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 10 uA
XMD1 load_fn vctrl tail_fn vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD2 dump dump tail_fn vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD3 load_fn load_fn vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD4 dump load_fn vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* dump follower, PMOS half
XMPT tail_fp bias_p vdd vdd sg13_lv_pmos w=4u l=1u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 10 uA
XMD5 load_fp vctrl tail_fp vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMD6 dump dump tail_fp vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMD7 load_fp load_fp vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD8 dump load_fp vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCD dump vss cap_cmim w=12u l=12u ; 0.22 pF, takes a pulse's charge with a few mV

* wire loads
XW1 sample_p vss cparasitic c=0.5f
XW2 sample_n vss cparasitic c=0.5f
XW3 source_p vss cparasitic c=1f
XW4 source_n vss cparasitic c=1f
XW5 fold_p vss cparasitic c=1f
XW6 fold_n vss cparasitic c=1f
XW7 out_p vss cparasitic c=1f
XW8 out_n vss cparasitic c=1f
XW9 dump vss cparasitic c=1f
XW10 vctrl vss cparasitic c=2f
XW11 pulse vss cparasitic c=1f
XW12 pulse_b vss cparasitic c=1f
XW13 casp vss cparasitic c=1f
XW14 casn vss cparasitic c=1f
.ends
