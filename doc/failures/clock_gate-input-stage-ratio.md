# clock_gate: widened TSPC input stages held a half level

Widening the clocked pull-up stacks of both TSPC input stages to 3.5 um, while their unclocked pull-downs stayed at 0.7 um, moved the switching threshold of each input stage close to VDD. The input gate's 0.75 um pull-up raised `enable_b` slowly into that threshold, so after a falling `out_en` the first flop's output sat at 0.3 to 0.5 V for two to three cycles. The second flop then stored a partial close, `gate_x` fell during an evaluation, and the last pulse of a burst was 16.6% of the period at typical in the `gate.sp` testbench (schematic). The pull-downs are now 2 um and the input gate 2 um (stacked) and 1.5 um, which brings every phase of `out_en` back to 43.5% or more at typical.
