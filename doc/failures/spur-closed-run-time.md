# spur bench: the whole top level overran a sample's time

The spur bench first ran the loop's top level with every block. The phase monitor and the pfd hang on the divider and run kit flip-flops at the reference rate, and with them a fit run of 15 to 18 ns took 82 to 136 s of ngspice analysis at typical, against 41 to 49 s without them, on the same machine at the same load (mismatch sample 1, `benches/spur.py --with-monitors`, runs/spur/typ_s1_monitors, against `signoff sim ... spur`, runs/spur_sim_typ_1p20V_27C). With six fit runs and the closed run, a sample then took well over the 10 minutes that review L11 allows.

Neither block acts on the loop in lock: the pfd drives only the helper pump, which is off, and the phase monitor drives only the logic. Their supply current comes at the reference rate and so could add to the spur through the package, but it is a small share of the divider's, which the bench keeps. The closed run therefore leaves out the phase monitor, the pfd, the tune monitor and the helper pump, which are off in lock, and the output gate, whose current repeats at the output rate; a MIM of the gate's measured input stays on `clk_cmos`. `--with-monitors` keeps the pfd and phase monitor for a comparison outside CI.

The run with the pfd and phase monitor kept (schematic sampler and reference buffer, typical, seed 1) took 505 s for its closed run against 235 to 267 s for the closed runs without them, read -69.48 dBc and a held spread of 85.3 mV, and took 1030 s of CPU in all. No run without them was made on the same netlist and seed, so this compares times, not spurs.
