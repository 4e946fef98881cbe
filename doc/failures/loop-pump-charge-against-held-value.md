# Loop: charge reaches vctrl that the held value does not explain

In the first whole-transistor run at typical (`loop` bench), C1 rose by 3.4 mV over the ten counted reference cycles while the held differential stayed between -130 and -350 mV, which should pull it down. The tank edge moved away from the reference, slipped half an output period, and the run counted 321 tank cycles. In the settling run `vctrl` stayed at 483.4 mV while the output phase drifted by 0.18 ps a cycle.

The open-loop fit run shows the same charge with the pump never enabled: `vctrl` jumps from 486 to 530 mV between 5 and 15 ns, as the first reference edges start the sampler tracking the tank, and C1 follows it through R. That 44 mV is about 11 MHz, so the fitted control voltage is wrong by that much and the transistor run does not start in lock. An isolated pump bench with DC inputs gives the right sign and gain (+100 mV held moves `vctrl` up 2.4 mV in eight pulses, -100 mV moves it down 3.4 mV). The likely path is the pump's 1.9 pF lead from its replica node onto `vctrl`: while the sampler tracks, the pump inputs swing by the full 0.55 V tank amplitude and overload the followers, and the replica node couples that into `vctrl`, which carries only 1.7 pF of C2. A trial copy of the pump with the lead's far plate on vss instead of `vctrl` (run folder `runs/pumpfix`, not in `ip/`) removed the step in the same open-loop fit at typical: `vctrl` stayed between 486 and 496 mV and C1 moved 0.4 mV in 15 ns instead of 1.9 mV. The pump was rebuilt in the plain form, with no trim loop and no lead onto `vctrl`: a degenerated pair whose tails run all the time, folded into PMOS cascodes, with one output steered into `vctrl` for the pulse and the other on a dump node that a follower holds at `vctrl`. In the same open-loop fit at typical C1 now moves 0.5 mV in 23 ns while the sampler tracks (loop bench at typical outside sign-off, deck `fit1`). The transistor run then corrected with the right sign, and the rest of its slip came from the oscillator's tail bias (`vco-tail-bias-settling.md`).
