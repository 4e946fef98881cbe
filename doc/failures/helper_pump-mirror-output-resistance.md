# helper_pump: plain mirrors left up and dn 10 to 14% apart at the window ends

With plain 1 um mirrors the sink current rose by about 20% per volt of vctrl and the source current fell the other way, so up and dn differed by 14% at vctrl = 0.3 V at typical and by 10% at slow. Wide-swing cascode mirrors, with the reference devices at the same low Vds as the outputs, hold the two within 2 to 3% over most of the window.
