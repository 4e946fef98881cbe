# ss_pump: mirror Vds mismatch gave a large offset

With plain 0.5 um mirrors the output current at zero input was -680 nA (60 mV input-referred), because the source current is copied once and the sink current twice, each copy at a different Vds from its diode. Cascoding every output mirror, with a low-voltage cascode reference on the NMOS side, brought it to about -30 nA at vctrl = 0.6 V. The rest comes from drain-induced shifts in the cascodes and still moves by about -60 nA/V with vctrl.
