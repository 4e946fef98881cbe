# sampler: dummy hold nodes heavier than the pump they copy

With the real `ss_pump` on the sample nodes (`benches/blocks/sampler_balance.sp`, typ_1p20V_27C, schematic), the tank read 17.45 fF per side with the sampler tracking and 17.79 fF with the dummy tracking, 0.34 fF apart against 0.25 at the worst of four falling-edge phases. The dummies carried 7.08 fF of `cap_cmim` for the pump input, but the pump's bootstrapped input pair, seen from the tank through the coupling capacitor and the tracking switch, loads the sample node less than that.

The older block bench (`benches/blocks/sampler.sp`) put a 5.44 fF capacitor in place of the pump, so it read the dummy 0.53 fF heavier and pointed at the dummy's gate inverter, whose hand-over gaps it also printed. Retiming that inverter did not close the row. A 3.2 um PMOS in the dummy inverter, which cut the overlap at the falling edge from a gate crossing at 0.11 V to one at 0.26 V, only moved the falling-edge phase at which the difference peaks (worst 0.32 fF), because the mean of the difference over the four phases stayed at 0.24 fF either way.

The fix is a 6.32 fF copy (`cap_cmim` 2 um by 2 um on each dummy node), which centres the difference on zero: the worst of the four phases is now 0.095 fF at typical and 0.074 fF at slow. The dummy's gate inverter, the main switches, their holds and the coupling are unchanged.
