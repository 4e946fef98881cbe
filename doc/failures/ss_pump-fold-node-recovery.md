# ss_pump: fold nodes recovered slowly after tracking

With 40 um fold sources of 2 um length, each fold node carried about 80 fF behind the cascode's 1/gm, so after the sampler stopped tracking the output current took about 1 ns to settle. In `benches/blocks/ss_pump_track.sp` at typical the pump gave 13.1 uA/V with the pulse 0.3 ns into the hold and 20.7 uA/V at 1.25 ns. Fold sources of 1 um length in 4 um fingers, matched by a 4/1 um PMOS reference, cut the node to about 20 fF, and the early figure rose to 16.0 uA/V against 20.9 late. The rest of the early shortfall is the pair's own recovery from the full tank swing of that bench, which the real sampler attenuates to about 0.43.
