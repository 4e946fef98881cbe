Design review
=============

The plan was reviewed twice before design work, by reading and hand calculation against the specification. Each finding below held for the plan. The table gives the failing case, its severity, the fix now in the design, and the test or run that covers it. A run named in the last column that is not built yet says so.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The loop-gain spread of gate-timed pump pulses and an unshaped varactor moves the bandwidth from 1.7 to 7.9 MHz over corners and the Kvco range, with 48 degrees of margin at the top.
     - serious
     - The pump pulse is one high phase of ``div800`` (``pulser``). Pump degeneration and filter resistor are both ``rppd``. The varactor is split into sections biased at different levels. Nominal gain cut to 3.4 MHz.
     - ``pulser`` block bench prints the pulse width at each corner. The ``model`` bench (bw_mhz, pm_deg at both ends of the lock range) is not built yet.
   * - R2
     - Loss of reference counted on ``ref_slow`` in ``clk100`` takes 16 to 18.5 reference cycles.
     - serious
     - ``phase_monitor`` counts ``div400`` between reference edges and raises ``ref_missing`` after 8 counts.
     - ``phase_monitor`` block bench prints the delay in reference cycles. The model case (lor_cycles) is not built yet.
   * - R3
     - A target between two bands at slow never leaves SEARCH, and a dropout during a trial cycles HELPER, HANDOVER and LOCKED forever.
     - serious
     - Successive approximation on one comparator, one neighbour trial, then FAIL. HOLD returns to SEARCH unless lock had been reached. Every state that can stall has a timeout.
     - Logic bench cases, not built yet.
   * - R4
     - ``cap_wcs`` grows the bank LSB while the varactor does not, and the 0.54 V window at 1.14 V leaves 6 to 23% overlap.
     - serious
     - Bank ratio 1.35, LSB about 22 fF, varactor at least 1.6 steps over the slow window.
     - ``vco`` bench at every corner (band_low, band_high, band_overlap rows).
   * - R5
     - An open-loop spur bench samples at an arbitrary phase, so the spur reads anywhere from -49.5 to -61.6 dBc.
     - serious
     - The spur bench closes the sub-sampling loop and prints the held differential.
     - ``spur`` bench, not built yet.
   * - R6
     - Charge sharing of the holds at the falling reference edge was missing from the spur budget (-52 dBc with 15 fF holds).
     - moderate
     - 5 fF holds, dummy hold nodes copy the pump input, sampler and dummy loads equal within 0.25 fF.
     - ``sampler`` block bench prints the sampler and dummy loads. The ``spur`` bench is not built yet.
   * - R7
     - A loop run that starts from a fitted ``vctrl`` carries an unknown frequency error, so a working loop fails the settling row.
     - serious
     - The settling run settles first, then steps the reference by 10 ps, and the spread is taken at the end.
     - ``loop`` bench settling run (settling_error_ps, and settling_before_step_ps for the settled state).
   * - R8
     - A whole-transistor settling run takes 40 to 70 minutes a corner.
     - serious
     - The ``loop`` bench uses a settling run with behavioural oscillator and dividers and a ten-cycle transistor run started in lock.
     - ``loop`` bench; the 20 ns whole-transistor run (``make cpu-probe``) is recorded in the README.
   * - R9
     - A preset at ``vctrl`` alone charges C1 through R in 250 ns, adding 5 us to the search.
     - moderate
     - Preset switches on both filter nodes from ``vmid``, strengthened during the preset.
     - ``loop_filter`` and ``bias`` block benches print the preset time at each corner.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - After a reference dropout HELPER lasts 0.5 us, which leaves C1 about 30 MHz off, so hand-over fails twice and SEARCH follows: 11.5 us to lock.
     - serious
     - HELPER lasts 1.5 us after HOLD and after a lost lock. The lock time is taken as the worst of cold start and relock at several reference phases.
     - Logic bench and ``model`` lock_time_us, not built yet.
   * - S2
     - ``en`` switches bias and oscillator directly while ``out_en`` still passes the synchroniser, so runt pulses can reach ``out`` on either ``en`` edge.
     - serious
     - ``clock_gate`` is cleared asynchronously until the clock is established, and the output stays closed while ``en`` falls.
     - ``gate`` bench cases with both ``en`` edges.
   * - S3
     - After hand-over the loop holds the tank edge, and the divider delay drifts about 150 ps from -40 to 125 C, so a 200 ps lock window drops a good lock.
     - moderate
     - The lock window of ``phase_monitor`` is about 1 ns each side. A wrong ratio still leaves it within about seven reference cycles.
     - ``phase_monitor`` block bench prints the window edges. A model case with a drifting divider delay is not built yet.
   * - S4
     - A timeout in REFERENCE leads to FAIL, so a crystal that starts late never locks.
     - serious
     - REFERENCE and HOLD wait without a timeout, with ``lor`` set.
     - Logic bench cases with the reference arriving and returning after the longest timeout, not built yet.
   * - S5
     - A constant-gm tail current follows 1/(mobility R^2), so the oscillator amplitude and Kpd fall to about 0.68 times at -40 C.
     - serious
     - Open. The bias bench measures the current from 0.67 to 1.58 times typical over the corners and crossings.
     - ``bias`` block bench. The bandwidth at both temperature ends with typical and opposite resistors needs the ``model`` bench, not built yet.
