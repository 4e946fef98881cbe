# pulser: select window too late at slow

A kit `sg13g2_and2_1` combined the select and done flops into one window signal ahead of the div800 gate. At slow_1p14V_125C the window settled only 56 ps before the rising edge it had to pass, so a slightly slower flop or a metastable sample would have cut the front of the pulse. The flop outputs now drive the gate's NMOS stack directly, below the div800 transistor, which leaves 160 ps at slow.
