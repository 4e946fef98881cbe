# spur bench: held slope fitted on reads still settling

The fit runs aim the sampling instant at the held zero with a slope in mV/ps. It was first fitted on every held read near zero, at each reference edge of each run. In a run the hold capacitors still charge from start-up over the first few reference cycles, so the reads at the earlier edge lie off the line that the later ones follow. At typical with mismatch sample 1 (schematic, `benches/spur.py --corner typ_1p20V_27C --seed 1`) such a slope moved the crystal by 12.75 ps from a run that held +95.8 mV at 4.7 ps from its zero, the next run held -372.9 mV, and six runs ended without a fit within 10 mV.

The slope is now fitted on the check's read of each run alone, one point a run; until two runs lie near zero it is the 35 mV/ps guess.
