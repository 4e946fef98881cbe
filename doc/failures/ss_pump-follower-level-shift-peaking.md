# ss_pump: follower level shift peaked near 560 MHz

A source follower between the flipped-follower node and the feedback device gate gave the input device more drain voltage, but it added a pole inside the follower loop and the transconductance peaked by a factor of two near 560 MHz. A resistor and capacitor level shift was slower still. The feedback device is now driven directly and sized small (1 um by 0.3 um, about 0.5 V gate voltage), which keeps the loop free of peaking at the cost of a few percent of gain accuracy.
