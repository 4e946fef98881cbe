# output_buffer: CML stages give too little gain at the slow corner

At ss, 1.14 V and 125 C the short-channel pairs run at a gm/I of only about 4 per volt, so a small-signal AC run of the schematic at slow_1p14V_125C gave a gain of 1.45 for the first stage and 1.7 for the second, even at 1 GHz. Wider pairs, more current and larger coupling capacitors all left the second stage outputs at 0.5 to 0.6 V peak to peak at 6.9 GHz, because the wider gates load the stage before by as much as they add. This is still open, and a third stage or a pair at a much lower current density is needed before the driver gets the 1 V peak to peak it wants at this corner.
