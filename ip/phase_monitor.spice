* phase monitor
.subckt phase_monitor ref fb div400 ref_slow ref_missing in_window vdd vss

* input wiring
XW1 ref vss cparasitic c=2f
XW2 fb vss cparasitic c=2f
XW3 div400 vss cparasitic c=2f

* buffer the inputs, one gate on each
Xref_buf ref_int ref vdd vss sg13g2_buf_2
Xfb_buf fb_int fb vdd vss sg13g2_buf_1
Xclock_buf clock400 div400 vdd vss sg13g2_buf_1
XW4 ref_int vss cparasitic c=4f
XW5 fb_int vss cparasitic c=2f
XW6 clock400 vss cparasitic c=2f
Xtie high vdd vss sg13g2_tiehi

* divide ref by eight
Xslow1 slow1 slow1_n ref_int slow1_n high vdd vss sg13g2_dfrbp_1
Xslow2 slow2 slow2_n slow1_n slow2_n high vdd vss sg13g2_dfrbp_1
Xslow3 slow3 slow3_n slow2_n slow3_n high vdd vss sg13g2_dfrbp_1

* clear pulse on the rising ref edge
* The pulse outlasts the reset-to-output time of the counter flops, so the ripple edges that
* the reset itself makes are not counted.
Xclear_delay clear_delay ref_int vdd vss sg13g2_dlygate4sd3_1
Xclear_inv clear_late_n clear_delay vdd vss sg13g2_inv_1
Xclear_nand clear_b ref_int clear_late_n vdd vss sg13g2_nand2_2
XW7 clear_b vss cparasitic c=3f

* count div400 edges since the last clear
Xcount1 count1 count1_n clock400 count1_n clear_b vdd vss sg13g2_dfrbp_1
Xcount2 count2 count2_n count1_n count2_n clear_b vdd vss sg13g2_dfrbp_1
Xcount3 count3 count3_n count2_n count3_n clear_b vdd vss sg13g2_dfrbp_1

* set missing on the eighth edge and hold it until the next clear
* The missing flop runs on the same clock as the counter, so the ripple settles a full
* div400 period before it is sampled.
Xfull full_b count1 count2 count3 vdd vss sg13g2_nand3_1
Xhold missing_d full_b missing_n vdd vss sg13g2_nand2_1
Xmissing missing missing_n clock400 missing_d clear_b vdd vss sg13g2_dfrbp_1

* lock window, three delay cells a side
* The window is the delay of three cells (0.36 ns each at typical) in each of two matched
* lines, so it grows to about 1.5 ns at slow. It must stay below the 2.5 ns high time of fb.
Xref_delay1 ref_delay1 ref_int vdd vss sg13g2_dlygate4sd3_1
Xref_delay2 ref_delay2 ref_delay1 vdd vss sg13g2_dlygate4sd3_1
Xref_delay3 ref_late ref_delay2 vdd vss sg13g2_dlygate4sd3_1
Xfb_delay1 fb_delay1 fb_int vdd vss sg13g2_dlygate4sd3_1
Xfb_delay2 fb_delay2 fb_delay1 vdd vss sg13g2_dlygate4sd3_1
Xfb_delay3 fb_late fb_delay2 vdd vss sg13g2_dlygate4sd3_1

* sample fb a window ahead of ref, at ref, and a window after it
Xearly early early_n ref_int fb_late high vdd vss sg13g2_dfrbp_1
Xcenter center center_n ref_int fb_int high vdd vss sg13g2_dfrbp_1
Xlate late late_n ref_late fb_int high vdd vss sg13g2_dfrbp_1

* pick the half of the window that fb rose in
* The center flop sees fb edges right at ref once the loop is locked and can settle either
* way. Both mux inputs are high then, so its state does not change the result.
Xinside inside late early_n center vdd vss sg13g2_mux2_1

* resample on the falling ref edge
* The three samples settle at different times, so the result is taken once a cycle, on the
* falling edge, to give the logic a clean level.
Xref_inv ref_fall ref_int vdd vss sg13g2_inv_1
Xwindow window window_n ref_fall inside high vdd vss sg13g2_dfrbp_1

* output drivers to the logic
Xslow_out ref_slow slow3 vdd vss sg13g2_buf_1
Xmissing_out ref_missing missing vdd vss sg13g2_buf_1
Xwindow_out in_window window vdd vss sg13g2_buf_1
XW8 ref_slow vss cparasitic c=3f
XW9 ref_missing vss cparasitic c=3f
XW10 in_window vss cparasitic c=3f
.ends
