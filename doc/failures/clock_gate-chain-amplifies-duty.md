# clock_gate: inverter chain amplifies duty error at 6.4 GHz

The first cut buffered the clock and drove the 100 fF load with stages of fan-out 3. At typical the internal clock swung only from 0.5 to 1.2 V and the output stuck high, because each stage's edge took about as long as the 78 ps half period and every stage multiplied the duty error of the one before. Stages of fan-out 1.5 with a five-stage driver hold full swing at typical and fast, and the P to N ratios of the last three driver stages were trimmed in the open-gate testbench. Note that this trim must be made on a window where the gate stays open, since a window that contains a closing edge gives a false duty.
