# ss_pump: tail output resistance set the gain at slow

Scaling the first cut to 26 uA/V with 20 uA tails left the tail sources at about 0.16 V, where their output resistance was only 38 to 64 kOhm. That resistance sat in parallel with the degeneration, so gm times R rose 9% at slow_1p14V_125C and the pair's own 2/gm added a further share that moved with temperature. The input stage was changed to flipped followers whose input device runs at a constant current, so the signal current is the resistor current and no tail sits across the resistor.
