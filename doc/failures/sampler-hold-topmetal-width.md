# sampler: hold capacitor's top plate narrower than TopMetal1 allows

The kit's `cmim` PCell at 1.775 um draws its TopMetal1 plate 1.26 um wide, inset 0.255 um from the MIM, and the kit's KLayout deck flags it under TM1.a (1.64 um). The PCell is fine at 9.7 and 12 um, where the plate is wide enough.

Each hold is now drawn under a TopMetal1 strip 1.64 um wide that lies inside the MIM (0.065 to 0.07 um from its edges) and runs on as the hold wire to the switch's via stack. The MIM and its size are unchanged, so LVS still reads 5 fF holds.
