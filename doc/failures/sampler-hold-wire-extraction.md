# sampler: sampler and dummy hold wires extracted unequal

In the first drawing the dummy's TopMetal1 hold strip ran on past its hold to the pump input copy, while the sampler's strip stopped at its hold. The extracted dummy hold node then carried 2.18 fF of wiring against 1.84 fF on the sampler's (Magic, `parasitics = "c"`), because the strip over and beside the copy's MIM and bottom plate adds wiring capacitance that the shorter strip lacked. A plain Metal5 plate drawn under a sampler strip of the dummy's length, standing in for the copy's bottom plate, overshot by 0.16 fF, and a Metal5 ring around the copy's outline overshot by 0.19 fF.

The sampler's strip is now the exact mirror of the dummy's, with nothing under the part where the dummy has its copy, and the sample port is labelled on it. The two hold nodes then extract at 2.23 and 2.18 fF of wiring.
