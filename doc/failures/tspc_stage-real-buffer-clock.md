# TSPC stage fails below the oscillator's top with the buffer's clock

The `divider_margin` bench drives the divider through the real output buffer from tank-like sines at the oscillator's common mode and swing. At slow_1p14V_125C band 0 reaches 7.07 GHz with `vctrl` at VDD and the loop's loads, so the divider must count to 7.78 GHz there. The divider counts correctly only to 5.97 GHz at that corner (`divider_margin_pct` -15.6), so it already fails at 6.4 GHz, where the first stage skips cycles and `div400` periods read 24 input cycles instead of 16.

The cause is the clock itself. Once its AC-coupled driver has settled (about 25 ns), the buffer's `clk_cmos` swings from 0.08 to 1.07 V with 28 ps edges (20 to 80%) at 7 GHz, while the block bench clocked the stage with a kit inverter driven by a 20 ps pulse. With that sharp full-swing clock the stage reaches 7.0 GHz at slow. With a pulse of the buffer's levels and edges it reaches 6.0 GHz. A local kit-size inverter between `clk_cmos` and the stage (2 to 4 um NMOS, s = 1 and 1.5) did not help (5.1 to 5.9 GHz), because its own edges are no faster and it adds a gate delay to the clock-high phase.

Note that the buffer's duty cycle settles for about 25 ns after start-up, so the bench counts only after 30 ns. A count that starts earlier fails the divider at every frequency at slow, because the clock's mean sits near 0.8 VDD during the first 5 ns.

Even the sharp clock leaves the stage 10% short of 7.78 GHz, so no TSPC sizing closes the margin at slow and the fix lies outside this cell. The usual form at this rate is a current-mode divide-by-two clocked differentially from the buffer's last CML stage. A first trial of one, clocked from `clk_cmos` and a local inverter with `rppd` loads of 1 kOhm, did not regenerate at slow, because the hold pair's gain was near 1 at 0.2 mA.
