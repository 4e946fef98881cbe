# output_buffer: CML stages give too little gain at the slow corner

At ss, 1.14 V and 125 C the short-channel pairs run at a gm/I of only about 4 per volt, so a small-signal AC run of the schematic at slow_1p14V_125C gave a gain of 1.45 for the first stage and 1.7 for the second, even at 1 GHz. Wider pairs, more current and larger coupling capacitors all left the second stage outputs at 0.5 to 0.6 V peak to peak at 6.9 GHz, because the wider gates load the stage before by as much as they add. A second stage at half the current density (24 um, 2.1 mA, 570 Ohm, gain 1.7 at 6.9 GHz) now sits in front of the 24 um, 4.2 mA, 240 Ohm stage that drives the outputs. With a larger driver (21/34 um), `benches/blocks/output_buffer.sp` at slow_1p14V_125C gave 90.4 to 95.3% high and 5.1 to 9.0% low in the schematic.
