# ss_pump: large cascodes made the mirrors ring

Cascodes of 4 um by 2 um, chosen to cut the offset, put so much capacitance on the cascode source nodes that the low-voltage cascode loops rang at a 7.5 ns period after an input step. Cascodes of 2 um by 0.5 um on the PMOS side and 1 um by 0.5 um on the NMOS side settle without sustained ringing, at the cost of a larger offset slope against vctrl.
