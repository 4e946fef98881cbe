# sampler: balance testbench missed the held zero at slow

The balance testbench places the tank so that the sampler holds its stable zero, as in lock. A quadrature estimate followed by one secant pass left every copy 85 to 95 mV of held differential away from the zero at slow_1p14V_125C, and the deck stopped on its 30 mV check without printing `load_difference_ff`. The quadrature estimate assumes a sine, but at slow the held value flattens a few ps from its zero, so the secant started too far out. A second secant pass was added.
