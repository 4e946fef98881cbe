* reference buffer
.subckt ref_buffer xo ref vb_xo vdd vss

* input coupling and bias
XC1 xo xg cap_cmim w=26u l=26u  ; 1 pF, keeps kT/C at xg near 64 uV rms
XR1 vb_xo xg vss rhigh w=0.5u l=40u  ; about 120 kOhm, 1.3 MHz pole with XC1

* crystal-driven pull-down and pulsed pull-up
XN1 x xg vss vss sg13_lv_nmos w=6u l=0.13u ng=4 ad=1.14e-12 as=1.59e-12 pd=7.52e-06 ps=1.112e-05  ; x falls within 0.3 ns of the crystal crossing at 0.6 Vpp
XP1 x pg vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4 ad=1.14e-12 as=1.59e-12 pd=7.52e-06 ps=1.112e-05  ; resets x against XN2 within the pulse

* hold latch on x
XN2 x xb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88e-06 ps=1.88e-06  ; regenerates the x fall, weak enough for XP1
XP2 x xb vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07  ; hold current, well below XN1 at its switch point

* sampling clock driver
XN3 xb x vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=3.8e-13 as=6.8e-13 pd=2.76e-06 ps=5.36e-06  ; skewed high so xb answers early in the x fall
XP3 xb x vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6 ad=2.28e-12 as=2.88e-12 pd=1.428e-05 ps=1.888e-05  ; xb rise 0.2 ns into XN4 at slow, widened from 8u with XN4
XN4 xd xb vss vss sg13_lv_nmos w=36u l=0.13u ng=18 ad=6.84e-12 as=7.44e-12 pd=4.284e-05 ps=4.744e-05  ; xd falls in 70 ps into XP5 at slow, sampling edge; widened from 28u with XP5
XP4 xd xb vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2 ad=9.5e-13 as=1.7e-12 pd=5.76e-06 ps=1.136e-05  ; track edge only
XN5 ref xd vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52e-12 as=2.12e-12 pd=9.52e-06 ps=1.412e-05  ; track edge, about 0.1 ns
XP5 ref xd vdd vdd sg13_lv_pmos w=80u l=0.13u ng=32 ad=1.52e-11 as=1.595e-11 pd=9.216e-05 ps=9.776e-05  ; ref rise under 30 ps at slow into the sampler, pulser, pfd, monitor and 20 fF of wire; 56u gave 30.1 ps there

* reset timing
* The reset is timed from the crystal itself, so that it falls at the same crystal
* phase at every corner. A 24 degree lag puts it after the falling crossing, and a
* comparator tripping exactly at vb_xo follows N1 off: XN7 copies the bias block's
* diode current at vb_xo, and XN6 is XN7's twin on that current mirrored by XP6.
XR2 xg xl vss rppd w=1u l=12u  ; 3.2 kOhm, lag on XC2
XC2 xl vss cap_cmim w=21.6u l=3.1u  ; 100 fF, 0.35 ns with XR2, laid over it
XN7 nref vb_xo vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=7.6e-13 as=1.36e-12 pd=4.76e-06 ps=9.36e-06  ; twice the bias diode, 10 uA
XP7 nref nref vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06  ; long channel mirror
XP6 xi nref vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06  ; as XP7
XN6 xi xl vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=7.6e-13 as=1.36e-12 pd=4.76e-06 ps=9.36e-06  ; as XN7, trips at xl = vb_xo
XD1 d1 xi vdd vss sg13g2_buf_1

* pulse on the rising d1 for one delay
XD3 d2 d1 vdd vss sg13g2_dlygate4sd2_1
XG1 pg d2 d1 vdd vss sg13g2_nand2b_1

.ends ref_buffer
