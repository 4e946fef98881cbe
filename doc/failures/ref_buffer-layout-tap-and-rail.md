# ref_buffer: well tie and vdd rail beside the timing cells

The first drawing tied the PMOS well with the kit's ntap1 next to the upturned timing cells, and widened the vdd rail to 0.88 um under them. KLayout found an NWell notch (NW.b) and nBuLay spacing errors (NBL.b) at the ends of the ntap1, which draws its own NWell and nBuLay, and a Metal1 spacing error (M1.b) between the wide rail and the output pins of the delay cells, which sit 0.39 um from the cells' own rail. The well is now tied by a plain tap inside one NWell that covers the PMOS row, the cells' well and the tap, and the rail ends where the cells' rail ends, 0.22 um above its centre line.
