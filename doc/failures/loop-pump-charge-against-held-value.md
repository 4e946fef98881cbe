# Loop: the pump's charge does not follow the held value

In the first whole-transistor run at typical (`loop` bench), C1 rose by 3.7 mV over ten reference cycles, about +9 fC a cycle, while the held differential was -49 mV, which should pull it down. The tank edge moved away from the reference by 7 ps, then slipped half an output period, and the run counted 321 tank cycles. In the settling run `vctrl` stayed at 483.4 mV while the output phase drifted by 0.18 ps a cycle, so the net charge of the pump did not follow the held value there either. The cause is not found yet. The suspects are the pump's charge after tracking a full tank swing (its tracked-input bench shows -181 nA of offset and a 17% settling error 1 ns into the hold), the 1.9 pF lead from the pump's replica node onto `vctrl`, and the fit, whose predicted sampling phase was 6 ps off. The next step is a pump bench driven by the sampler itself with the pulser's timing, and a loop run that logs the pump's charge each cycle.
