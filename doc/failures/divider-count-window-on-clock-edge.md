# Divider count lost an edge on the window's bounds

The first `divider_margin` runs counted the rising edges of `clk_cmos`, `div400` and `fb` in a window of whole input periods starting half a period after a sine zero crossing. At slow the buffer's delay is close to half a period at 6.4 GHz, so a clock edge sat on the window's start and the count read 127 of 128 on a clock that ran cleanly. Outputs have their own delays and can land on a bound in the same way.

The window now starts half a period before the first clock edge after the warm-up, so no clock edge can sit on its bounds. Each output is judged by the number of clock edges between its successive rising edges, which must be exactly its ratio (16 for `div400`, 32 for `fb`) in every one of its periods over the 64 counted cycles. That count does not depend on where the window starts.
