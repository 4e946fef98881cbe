Design review
=============

The plan was reviewed twice before design work, by reading and hand calculation against the specification, and the first loop was reviewed as built. Each finding below held. The table gives the failing case, its severity, the fix now in the design, and the test or run that covers it. A run named in the last column that is not built yet says so.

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
     - ``pulser`` block bench prints the pulse width at each corner. The ``model`` bench prints bw_mhz and pm_deg at both ends of the lock range at every corner.
   * - R2
     - Loss of reference counted on ``ref_slow`` in ``clk100`` takes 16 to 18.5 reference cycles.
     - serious
     - ``phase_monitor`` counts ``div400`` between reference edges and raises ``ref_missing`` after 8 counts.
     - ``phase_monitor`` block bench prints the delay in reference cycles. The ``model`` bench stops the reference at 8 phases in LOCKED, HELPER and SEARCH at bands 0 and 15 and prints the worst as lor_cycles.
   * - R3
     - A target between two bands at slow never leaves SEARCH, and a dropout during a trial cycles HELPER, HANDOVER and LOCKED forever.
     - serious
     - Successive approximation on one comparator, one neighbour trial, then FAIL. HOLD returns to SEARCH unless lock had been reached. Every state that can stall has a timeout.
     - Logic bench cases: a target between two bands, a target no band reaches (ends in ``cal_fail``), and a dropout in every state.
   * - R4
     - ``cap_wcs`` grows the bank LSB while the varactor does not, and the 0.54 V window at 1.14 V leaves 6 to 23% overlap.
     - serious
     - Bank ratio 1.35, LSB about 22 fF, varactor at least 1.6 steps over the slow window.
     - ``vco`` bench at every corner (band_low, band_high, band_overlap rows).
   * - R5
     - An open-loop spur bench samples at an arbitrary phase, so the spur reads anywhere from -49.5 to -61.6 dBc.
     - serious
     - The spur bench closes the sub-sampling loop, measures after four reference cycles of settling and prints the held differential beside the spur.
     - ``spur`` bench, three mismatch samples a corner on the extracted sampler and reference buffer: worst -64.64 dBc at typical, -71.34 at slow and -59.51 at fast (CI run of 148ab69). The held differential still moves by up to 128.9 mV over the window (``spur_held_spread`` in ``signoff/pending``).
   * - R6
     - Charge sharing of the holds at the falling reference edge was missing from the spur budget (-52 dBc with 15 fF holds).
     - moderate
     - 5 fF holds, dummy hold nodes copy the pump input, sampler and dummy loads equal within 0.25 fF.
     - ``balance`` bench of ``signoff/sampler.toml`` on the extracted sampler with the real pump as load: 0.168 fF at typical, 0.130 at slow and 0.164 at fast against 0.25 (CI runs of 8eded84 and 148ab69), and the planted layout fault, the dummy's hold strip drawn 10 um longer, reads 0.512 fF at typical, 0.317 at slow and 0.466 at fast and is caught. The ``spur`` bench reads -59.51 dBc at worst (CI run of 148ab69).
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
     - Logic bench, and ``model`` lock_time_us over cold starts and relocks at 8 reference phases.
   * - S2
     - ``en`` switches bias and oscillator directly while ``out_en`` still passes the synchroniser, so runt pulses can reach ``out`` on either ``en`` edge.
     - serious
     - ``clock_gate`` is cleared asynchronously until the clock is established, and the output stays closed while ``en`` falls.
     - ``gate`` bench cases with both ``en`` edges.
   * - S3
     - After hand-over the loop holds the tank edge, and the divider delay drifts about 150 ps from -40 to 125 C, so a 200 ps lock window drops a good lock.
     - moderate
     - The lock window of ``phase_monitor`` is about 1 ns each side. A wrong ratio still leaves it within about seven reference cycles.
     - ``phase_monitor`` block bench prints the window edges. A model case with a drifting divider delay is not written yet.
   * - S4
     - A timeout in REFERENCE leads to FAIL, so a crystal that starts late never locks.
     - serious
     - REFERENCE and HOLD wait without a timeout, with ``lor`` set.
     - Logic bench cases with the reference arriving and returning after the longest timeout.
   * - S5
     - A constant-gm tail current follows 1/(mobility R^2), so the oscillator amplitude and Kpd fall to about 0.68 times at -40 C.
     - serious
     - Partly. The sampler's switches now take the tank through 150 fF couplings and sit at 0.78 vdd, so their gate drive no longer follows the tank common mode. Kpd moves by -18 % at slow and +9 % at fast, and by -33 % at slow and -40 C, where the tail current itself falls to 0.62 of typical. The tail bias is unchanged.
     - ``benches/sampler_kpd.py`` on the real oscillator at every corner, crossing and temperature end. The ``loop_gain`` bench fits the loop's gain factors at -40 C and 125 C at every corner, and the rows ``pm_temperature`` (at least 50 degrees) and ``bw_temperature`` (2 to 6 MHz) hold them.

Review of the first loop
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - With the pulses off the pump charged ``vctrl`` while the sampler tracked, and its gain with tracked inputs was a fraction of its gain with held ones.
     - serious
     - The pump keeps tails that are always on, now cascoded, because the held common mode moves about 8 mV/ps with the tank phase and plain tails turned it into output current. The plain form with tails switched by the pulse was built and measured worse (gm ratio 0.83 at typical), because its sources float between pulses. There is no trim loop.
     - ``pump_tracking`` bench and the rows ``pump_tracking_charge`` (at most 0.5 fC) and ``pump_tracking_gm`` (0.9 to 1.1) at every corner. The planted fault ``pump_steering_swapped`` is caught by the first.
   * - L2
     - The divider fails below the oscillator's top frequency at slow.
     - serious
     - Open, at typical as well. With the open clock gate on ``clk_cmos``, which the benches had stood in for with a MIM of about 40 fF, the first TSPC stage divides to 6.91 GHz at typical against 7.00 GHz at band 0 with ``vctrl`` at vdd, and to 5.12 GHz at slow, because the gate's clocked NAND pulls the clock's levels toward mid-supply. With the stand-in it divided to 5.97 GHz at slow against 7.07 GHz. With an ideal full-swing clock it reaches 7.0 GHz, still short of 7.78 GHz, and a lower top band cannot close a gap that size. A current-mode first stage is the remaining remedy.
     - ``divider_margin`` bench and its row (at least 10 %) at every corner. Logic bench case with ``out_of_window`` raised during a trial.
   * - L3
     - At slow the first pulses after the gate opens shrink to 7.6 % of a period, and the bench drove the gate from an ideal clock.
     - serious
     - Open at slow. The gate bench now drives ``clk_cmos`` from the real output buffer on a tank-like source, with both ``en`` edges, and the gate's driver was resized for that clock (43.1 and 48.6 % at typical and fast, 3.6 % at slow). A full-swing 50 % buffer clock, and a plain latch-and-NAND gate with one output stage on it, were tried and not kept: the latch's enable settles too late on the buffer's clock at typical and slow.
     - ``gate`` bench at every corner; ``gate_pulse`` and ``gate_crossings`` in ``signoff/pending``.
   * - L4
     - The oscillator bench loaded the tank unlike the loop, which ran 25 to 113 MHz higher.
     - moderate
     - The bench carries the real sampler with its dummies and reference, the output buffer's input and the wire loads, with its bias from the bias block. It now reads within 5 MHz of the loop bench's fitted points at every corner.
     - ``vco`` bench at every corner.
   * - L5
     - The settling run stepped the reference before the loop had settled.
     - moderate
     - The settling run stops every two reference cycles and steps the reference once the spread has stayed within 0.3 ps for 16 reference cycles, or at 1 us.
     - ``loop`` bench prints ``settling_wait_ns`` and ``settling_before_step_ps``, and ``step_error_pct`` against the model's answer to the same step.
   * - L6
     - The package and the decoupling resonate near 500 MHz with a Q near 16.
     - moderate
     - Half of the 100 pF of decoupling sits behind 3 Ohm of ``rppd``.
     - The transistor run prints ``transistor_vdd_ripple_mv``.
   * - L7
     - The loop gain was centred on the planned Kvco and Kpd, not on the measured ones.
     - serious
     - The pump's gm is re-centred on the Kpd measured on the real oscillator.
     - ``model`` bench: bw_mhz and pm_deg at both ends of the lock range, at every corner.
   * - L8
     - Regulating the tail current does not hold Kpd, because the switch's Ron C sets the held swing as much as the tank amplitude does.
     - serious
     - Partly, as S5. The switches' gate drive no longer follows the tank common mode. The cold slow crossing still loses a third of Kpd through the tail current.
     - ``benches/sampler_kpd.py`` at every corner, crossing and temperature end, and the ``loop_gain`` bench with the rows ``pm_temperature`` and ``bw_temperature`` at -40 C and 125 C.
   * - L9
     - The spur bench could not start close enough to lock.
     - serious
     - The fit reaches 0.1 MHz on the same deck and step (the eighth fit run closes whatever it reads, and ``spur_fit`` prints the error); the spur is read from the tank's edge times over 8 reference cycles after 4 of settling, detrended by a line fitted together with the fold. The tail gate's start-up kick is taken off each fit run's start (``doc/failures/spur-tail-gate-relaxation.md``).
     - In the CI run of 148ab69 all nine samples fitted within 0.1 MHz, one at fast at the eighth run. The held differential moves by 6.8 to 128.9 mV over the window, because the loop's lock point lies where the pump's charge a cycle is nil, well off the held zero where the fit starts it; three attempts are recorded in ``doc/failures/spur-held-drift-after-close.md`` and the row stays in ``signoff/pending``. The 1 MHz-off start is a make target, ``make spur-offset``.
   * - L10
     - ``rst_n`` bypassed the shut-down order, so ``gate_reset`` could cut the output at any phase.
     - serious
     - ``gate_reset`` closes the gate through the synchroniser's input, exactly as a falling ``out_en`` does, and clears the stored state directly only while the clock is stopped. Power is held by ``en``, ``keep_on`` or the gate's open latch through a kit OR gate.
     - ``gate`` bench applies ``gate_reset`` with and without ``en`` at 16 output phases; the logic bench checks the order of ``out_en``, ``gate_reset`` and ``keep_on``, and the planted fault ``logic_gate_reset_early`` is caught there.
   * - L11
     - The spur bench overran CI.
     - moderate
     - Twelve reference cycles a sample; the closed run leaves out the blocks that are off in lock and the pfd and phase monitor, which more than doubled a run's time (``doc/failures/spur-closed-run-time.md``).
     - The bench prints ``bench_cpu_s``: 618 to 639 s a sample alone at typical (``signoff sim``), 532 to 1027 s in the CI run of 148ab69 with the machine loaded, against 600.

Review of the corners
---------------------

The logic, the model and the corners were read as built, from the netlists, the benches and the waveforms of a clean-clone sign-off run at every corner. Each finding below was checked against that run's waveforms or the files before it was kept. C10, the oscillator runs that benches shared, was handled with the CI time.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At slow the transistor run counts 320 tank cycles but 284 of ``out`` in ten reference cycles, and ``fb`` rises every 7.5 to 13.6 ns. The lock rows counted the tank alone and read met.
     - serious
     - ``transistor_count_error`` is the worse of the tank's and ``out``'s errors. The run also counts ``fb`` in a window set half a period off its edges and prints ``transistor_divider_count_error``. At slow these read 36 and 4 (tank 320, ``out`` 284, ``fb`` 6; schematic, ``runs/c1/slow`` and the CI run of f6406df), so ``lock`` and ``divider_count`` stand in ``signoff/pending`` with the clock path.
     - Transistor run of the ``loop`` bench at every corner, the locked rows ``lock_typical`` and ``lock`` and the project row ``divider_count``. The count is tested on waveforms with dropped cycles in ``tests/test_loop_tune.py``.
   * - C2
     - The model fit took the divider's top from a TSPC stage on a 20 ps kit-inverter pulse, 6.7 GHz at slow where the chip's chain gives about 5.1 GHz, and the model's divider stopped above its top where the real one skips cycles.
     - serious
     - The fit runs the ``divider_margin`` bench's deck (output buffer on a tank-like source, the open clock gate and the divider on ``clk_cmos``) at six frequencies from 4 to 11 GHz, and takes the share of input cycles that reach ``div400`` at the failing probe nearest 6.4 GHz. Above its top the model's divider passes that share of the tank's edges. The fit reads 6.76 GHz at typical and 5.01 GHz at slow (model fit, CI run of f6406df). At slow no cold start locks (``lock_time_us`` 30.0) and none of the 32 LOCKED and HELPER cases of the loss-of-reference bench locks (``lor_cycles`` 6523). At typical the 16 LOCKED and HELPER cases on band 0 never lock (``lor_cycles`` 6460), because the helper loop pulls the oscillator above the divider's top (model, CI run of f6406df). So ``lock_time`` and ``loss_of_reference`` stand in ``signoff/pending`` with the clock path.
     - ``model`` bench at every corner; Icarus probe of the skipping divider in ``tests/test_model_run.py``.
   * - C3
     - The ``vco`` and ``divider_margin`` benches hung a MIM of about 41 fF on ``clk_cmos`` for the clock gate.
     - serious
     - The ``divider_margin`` bench and the fit's divider runs carry the real gate, open as in lock, into the output load. The oscillator decks carry a MIM equal to the open gate's input capacitance, which each bench measures at its corner against two reference MIMs (120.7 fF at typical, 107.8 at slow, 130.1 at fast, CI run of f6406df). With the real gate ``divider_margin_pct`` at typical moved from 12.5 to -1.25 %, and at slow from -16.3 to -27.5 % (schematic, CI run of f6406df; 23.75 % at fast). A MIM of the same capacitance in place of the gate still divides to 7.0 GHz: the gate's clocked NAND pulls the clock's levels 30 mV toward mid-supply (``doc/failures/divider-clock-gate-on-clk_cmos.md``). The gate bench's own ``cin_ff`` divided the charge by the supply although its drive swings 0.78 V, and now reads 113.9 fF at typical.
     - ``divider_margin`` and ``vco`` benches at every corner, which print ``gate_cin_ff``.
   * - C4
     - The oscillator starts 0.4 to 0.7 us after the bias turns on, and the model's ran at once, so lock time read about 0.5 us short.
     - moderate
     - The fit runs the bias block and the oscillator with its loads from a bias enable through a kit buffer and takes the time to a quarter of the settled amplitude: 0.538 us at typical, 0.712 at slow and 0.410 at fast (``runs/start``, schematic). The model holds the tank still for that time after power, which moved the typical lock time from 6.42 to 6.95 us (CI run of f6406df).
     - ``model`` bench at every corner; start measure and probe tests.
   * - C5
     - The fit and the noise budget drove ``ss_pump`` at a 0.65 V common mode.
     - moderate
     - The detector runs give the held common mode at the held zero, 1.18 V at typical and 1.12 V at slow, and the pump is fitted there: 12.37 against 13.31 uA/V at typical, 10.34 against 11.63 at slow. The loop-gain bench then reads 2.44 and 2.03 MHz at slow and 125 C, and the step agreement at slow moves from 13.9 to 20.08 %, past its 20 % (CI run of f6406df, ``doc/failures/model-agreement-at-slow-pump-common-mode.md``). The whole transistor run holds 1.17 V at slow, so the detector runs' stand-in for the pump's input moves the level by about 50 mV and the gm by under 3 %.
     - ``model``, ``loop`` and ``loop_gain`` benches at every corner.
   * - C6
     - The logic bench ran on parameters of the earlier pump (22.5 uA/V, Kpd 27.5 mV/ps).
     - moderate
     - ``model/params/typical.txt`` is written by ``model/fit.py --output``, whose header names the commit and run folder.
     - ``logic`` bench.
   * - C7
     - The phase-noise plot showed 2.42 ps from a run before the tail filter, while the README gave 0.89 ps.
     - moderate
     - Every plot is drawn from the CI run that the README names, and names it in its caption. The README's dummy copies and the oscillator's comment on the tail were corrected.
     - Reading the plots against the README.
   * - C8
     - The spur budget counted 5 fF holds, while each built hold node carries about 11 fF.
     - moderate
     - The budget below is redone with the built capacitances, -42.3 dBc against -40.
     - ``spur`` bench on the extracted sampler: -59.51 dBc at worst over nine samples (CI run of 148ab69), 19 dB inside the binding row and 14 dB inside the stretch row, so the budget below is pessimistic.
   * - C9
     - ``helper_en`` falls on a ``clk100`` edge that comes from the same ``q200`` edge as ``fb``, inside the PFD's reset pulse.
     - moderate
     - The helper pump holds its own enable until the next fall of ``fb``, in the middle of the reference cycle. A kit flip-flop clocked by the inverted ``fb`` samples ``helper_en``, the pump's enable is the OR of both, and the flip-flop's reset follows ``helper_en`` through an ``rhigh`` and MIM delay of 5.4 to 7.4 ns, so the pump is off at power-up and when ``fb`` stops. Before the change the hand-over bench moved ``vctrl`` by up to 0.62, 0.97 and 0.60 mV at typical, slow and fast in 50 ps steps, and by 1.26 mV at slow in 10 ps steps (``runs/handover_unretimed``, ``runs/fine/slow``). With it the worst change is 0.030, 0.012 and 0.038 mV (``runs/handover``, schematic). The model's helper pump holds its enable the same way.
     - ``benches/blocks/handover.sp`` at every corner (``handover_vctrl_mv``); its measurement is tested in ``tests/test_handover_bench.py``.
   * - C10
     - The ``vco``, ``model``, ``loop`` and ``loop_gain`` benches of one sign-off run kept their oscillator runs in one folder (``benches/vco.py``, keyed by the deck's text and locked with ``fcntl``), so a bench could report figures from runs that another bench had made, and a planted fault did not rerun all that its row stood on.
     - serious
     - The shared folder, its lock and its test are removed, and every bench runs its own decks in its own run folder. To keep the CPU that the sharing saved, the oscillator bench and the model fit run one transient at each control voltage that steps the band bits through kit buffers and reads each band over its own reference cycle (``doc/failures/vco-bench-band-deck-start.md``). Each bench process runs at most two ngspice decks at once (``sim/ngspice.py``), so a sign-off run keeps about as many simulations as cores.
     - ``vco``, ``model``, ``loop`` and ``loop_gain`` benches at every corner (CI run of 57df192, where the ``model`` bench ran past its time-out; see the README); a search of the project for the shared folder's name finds nothing. The band deck's windows are tested in ``tests/test_vco_bench.py`` and the two-run bound in ``tests/test_ngspice_runs.py``.
   * - C11
     - The gate's stop bench read 19.96 % in all three cases at typical from the first pulse after opening, so it did not see the stop.
     - moderate
     - Each case measures only the pulses after its own event. On the bench's kit-inverter clock, which swings 0.26 to 0.89 V at typical, the ordered close leaves a 29.86 % pulse at typical and the gate gives no pulse at slow (``runs/clock_gate_stop``). On a sharp full-swing clock the gate's first pulse after opening is 46.46 % at typical, 39.07 % at slow and 48.27 % at fast (``benches/blocks/clock_gate.sp``, ``runs/clock_gate``), so at slow the gate itself misses 40 % and stands in ``signoff/pending`` for the clock-path redesign.
     - ``clock_gate_stop`` and ``clock_gate`` block benches; ``gate`` bench at every corner.
   * - C12
     - At slow on a 0.6 V pp crystal, ``ref`` stayed high 4.89 of 5 ns; no pump pulse.
     - serious
     - ``vb_xo`` from a diode of N1's length; reset by a comparator at ``vb_xo`` on the lagged crystal.
     - ``ref_phase`` bench.
   * - C13
     - No document gave the crystal input, supply lead, output load or the band's hold over temperature.
     - moderate
     - The README states them as conditions of use.
     - Reading the README.

Spur budget
-----------

The reference spur is the sum of the reference-rate disturbances of the tank's phase. Each hold node carries its 5 fF MIM and the pump's input, about 7 fF, or the dummy's 6.32 fF copy of it, so about 11 fF reconnects to the tank through the 150 fF coupling at each edge. The charge-sharing kick scales with that capacitance and with the 0.93 of it that passes the coupling, which moves its line from -55 dBc with 5 fF to -48.8 dBc.

.. list-table::
   :header-rows: 1

   * - Contribution
     - dBc
   * - Sampler and dummy load difference of 0.25 fF
     - -60
   * - Charge sharing of the hold nodes at the worst tank phase of the falling edge, about 11 fF each
     - -48.8
   * - Skew between the transmission gate and the inverter
     - -58
   * - ``ss_pump`` ripple on ``vctrl``
     - -55
   * - Amplitudes added, against -40 (stretch -45)
     - -42.3

The budget leaves 2.3 dB to the binding row and misses the stretch row. The spur bench on the extracted sampler and reference buffer decides both: over three fixed-seed mismatch samples a corner it reads -64.64 dBc at worst at typical, -71.34 at slow and -59.51 at fast (CI run of 148ab69, extracted sampler and reference buffer, schematics elsewhere), so both rows are met. The balance bench puts the extracted load difference at 0.13 to 0.17 fF. The measured spur lies about 17 dB under the budget's sum; the bench does not split the spur by source, so which line the budget overstates is not known.
