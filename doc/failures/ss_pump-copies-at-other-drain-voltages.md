# ss_pump: current copies at other drain voltages than their references

The first plain pump (folded cascode, no trim) gave 1.8 uA at zero input with `vctrl` at 0.6 V, 4.2 uA at 0.3 V and -1.3 uA at 0.9 V (`benches/blocks/ss_pump.sp`, typical). The kit's short devices copy poorly at another drain voltage: the NMOS feeding the PMOS reference carried 13% more than its diode with 0.12 V more across it, the tails ran 4% low, and the uncascoded sinks saw `vctrl` itself. The cascode gate diode was also too weak and put `casp` at 0.23 V, which left the fold sources in triode. The fix is 2 um NMOS units, sinks cascoded down to 0.3 V, and wide-swing references, in which each reference device sits under a cascode at its copies' drain voltage. The same bench now gives 0.38 uA at 0.3 V, -0.06 uA at 0.6 V and -1.05 uA at 0.9 V, late in the pulse at zero input.
