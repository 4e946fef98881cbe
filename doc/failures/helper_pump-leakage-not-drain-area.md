# helper_pump: a smaller or shared drain left the off leakage unchanged

With 12 um PMOS switches the disabled pump put 1.23 nA into vctrl at fast_1p14V_125C with vctrl at 0.3 V, against 1 nA. On a lone off switch at that corner, a drain of almost no area, a two-finger device with a shared drain and a gate at vctrl + 0.4 V instead of vdd all left the current within 3% of 1.18 nA. The kit's model puts this leakage in the gate-edge part of the drain junction, which scales with the width and with the reverse bias from the n-well (about 1.4 nA per V for 12 um), and not with the drain area or the gate. A series switch held at vctrl by the dump follower would not help either, because its inner device still carries the same junction on vctrl, and the follower is off while the pump is disabled. Both up switches were cut to 8 um, which gives 0.84 nA at fast_1p14V_125C and costs about 3% of up current at the window top at slow, where the up and dn mismatch rises from 4.1 to 7.2%.
