# vco bench: the first band of a band-stepping deck read off the others

The first band-stepping decks of the oscillator bench started the tank at 0.59 VDD, as the single-band decks do, and read their first band over 12 to 17 ns. At slow the overlap of bands 0 and 1 then fell from 89.4 to 84.3 % and `f_low_ghz` from 5.9550 to 5.9509 GHz (runs/bands/after_slow against runs/bands/before_slow, schematic). Against a deck whose first window began at 102 ns, band 0 read 5.9 to 6.9 MHz high and each later band less, down to 0.3 to 0.5 MHz for band 15 (runs/bands/start102_slow). The tank runs about 40 mV below 0.59 VDD at slow, and the varactor bias nodes, 60 kOhm with about 0.29 pF each, took that step at the start and drifted back for about 100 ns. The single-band decks carry the same drift, 4 to 7 MHz above the settled frequency at slow, but on every band alike. Each band deck now starts its tank at the common mode that a 4 ns run of its first band finds, and reads its first band from 32 ns. Every band then read within 0.9 MHz of the 102 ns deck at typical and slow and within 1.2 MHz at fast (runs/bands/after3_typ against runs/bands/start102_typ, and the same at slow and fast).
