# vco: varactor gain peaked in the middle of the window

With three equal varactor sections biased at VDD, 0.79 VDD and 0.58 VDD, the gain at typical fell 23% below its mean between 0.8 and 0.9 V of vctrl. The 0.55 V tank swing smears the capacitance curve of every section over most of the window, so the middle section added to a peak near 0.5 V instead of filling the top. The middle tap was raised to 0.87 VDD, the section held at VDD was widened from 6 to 8 um and the middle one cut to 4 um, which brings the spread to within plus and minus 17% at typical.

At the fast corner the spread is still -24% and +21%, because the wider window reaches further into the flanks of the curve. Moving the lower tap to 0.52 VDD or 0.69 VDD only traded one end of the window against the other.
