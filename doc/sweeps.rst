Reference runs outside sign-off
===============================

Sign-off runs short decks. The make targets below run the longer decks that those were set against, once, outside sign-off, and the table records what they gave. Every figure comes from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 18 32 50

   * - Target
     - Runs
     - Recorded result
   * - ``make vco-settled CORNER=...``
     - The oscillator bench with the first band read from 102 ns in place of 32 ns, so the varactor bias nodes have settled.
     - At typical 5.9824 / 6.9623 GHz and 114.44 % (``runs/vco_settled/typ_1p20V_27C``), against 5.9825 / 6.9626 GHz and 112.97 % from the sign-off decks. At slow 5.9505 / 7.0196 GHz and 89.88 %, at fast 5.9753 / 6.8682 GHz and 142.86 % (``runs/bands/start102_slow`` and ``start102_fast``), against 5.9504 / 7.0192 / 89.39 and 5.9750 / 6.8679 / 140.87. Every band read within 0.9 MHz at typical and slow and 1.2 MHz at fast.
   * - ``make pump-tracking-fine CORNER=...``
     - The pump tracking bench with every deck at T_TANK/100 in place of T_TANK/25 for the tank decks and T_TANK/50 for the held decks.
     - At typical ``tracking_charge_fc`` 0.0244 fC and ``gm_ratio`` 0.9666 (``runs/pump_tracking_fine/typ_1p20V_27C``, 933 s of CPU), the same as the sign-off decks give.
   * - ``make spur-offset``
     - The spur bench at typical without mismatch, on the schematics of every block, then the same deck closed from the fitted start with the control level moved by 1 MHz of tuning (review L9).
     - Fitted start: 6.400059 GHz, -0.9 mV held, -65.11 dBc, held spread 13.79 mV. Started 1 MHz off (6.400915 GHz and -72.3 mV held at the check): -60.07 dBc, held spread 60.89 mV, 5.03 dB above the fitted start against the 2 dB that L9 asks, as the held differential is still walking from -202 to -263 mV over the measured cycles (``runs/spur_offset/typ_1p20V_27C``, 832 s of CPU).
   * - ``make crossings``
     - Every block bench at the four crossings.
     - ``doc/crossings.rst``.
