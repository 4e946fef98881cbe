# Loop bench: the settling run waits for the sampler's holds to warm up

The settling run's operating point leaves the sampler's hold capacitors floating. At typical they sit near 0.455 V, against about 1.13 V in lock. At the first track they share their charge with the switch inputs and pull the sampler's bias node `vb` down by 25 mV, from 0.934 to 0.909 V, and it recovers through the 400 kOhm string over about 0.1 us. The held differential at a fixed phase moves by tens of mV while it does, and the closed loop follows that moving null. The reference-to-output delay therefore drifted by 2 to 3 ps after the start, and the run stepped the reference only after 276 ns at typical and 596 ns at fast (runs/settle/long_typ, schematic).

The reference buffer's coupled crystal node `xg` also starts 0.5 mV above its mean and settles over about 0.2 us. That moves the reference edge by 2 ps, which the loop follows (runs/settle/refbuf, schematic). Starting the crystal at its peak, trough or falling crossing left a larger offset than the rising crossing it starts at now.

Starting the crystal at the settled phase alone did not help. From the same cold operating point the delay moved 1.5 ps away and came back, and its spread over 16 cycles stayed near 1.5 ps (runs/settle/long_typ, run long1).

## Warm start, tried and left out

Holds in the operating point, which vanish at the first step as the filter holds do, put the sampler's holds and the coupled node's offset at the values that a run of two reference cycles measured, and further runs of two cycles moved the crystal until the held differential sat at the pump's null. `vb` then stayed within 1.3 mV over the first 90 ns at typical (runs/settle/check_typ), and the run stepped at its first check at every corner (runs/settle/after_typ, after_slow and after_fast, schematic, from `benches/loop.py --only settling`). The short runs took 115 to 157 s of CPU.

| Corner | Run | Wait before the step | settling_error_ps | step_error_pct | Settling run CPU (rusage) |
|---|---|---|---|---|---|
| typical | cold start (runs/settle/profile_typ) | 276.2 ns | 0.1273 | 8.67 | 1068 s |
| typical | warm start (runs/settle/after_typ) | 106.2 ns | 0.1438 | 6.72 | 827 s and 123 s |
| slow | cold start (CI) | 286 ns | 0.221 | 20.08 | |
| slow | warm start (runs/settle/after_slow) | 106.2 ns | 0.2502 | 16.97 | 860 s and 115 s |
| fast | cold start (CI) | 596 ns | 0.130 | 8.11 | about 1500 s |
| fast | warm start (runs/settle/after_fast) | 106.2 ns | 0.1307 | 6.44 | 876 s and 157 s |

The earlier step ends the 0.5 us step run closer to the slow drift that remains, and `settling_error_ps`, the spread over the last 16 cycles, rose at every corner. Without the hold on `xg` the typical run stepped at 146 ns and read 0.1362 ps (runs/settle/variant_typ, same deck less that hold). The bench therefore keeps its cold start until the remaining drift is found and started at its settled value.

## Warm start at no net pump charge, tried and left out

The isolated pump's null might have left the warm start a few ps from the lock, whose slow tail would then reach the end of the step run. The short runs therefore moved the crystal until the loop filter gained no charge over a reference cycle, with C1 and C2 from the model's filter fit. At typical the third short run read 0.03 fC a cycle, or 0.12 ps from no charge, with the crystal 3.8 ps earlier than in the cold start (runs/loopcpu/warm_typ, schematic, from `benches/loop.py --only settling` with that start). The three short runs took 90 s of analysis and the settling run 62090 points instead of 79549.

| Start at typical | Wait before the step | settling_error_ps | step_error_pct |
|---|---|---|---|
| cold (runs/profile/loop_typ) | 276.2 ns | 0.1273 | 8.67 |
| warm, no net charge (runs/loopcpu/warm_typ) | 106.2 ns | 0.1447 | 7.65 |

The settling error rose again. After the step the two runs' changes differ by a slow term that fits an exponential of 155 ns, 0.62 ps in amplitude and settling 0.48 ps lower in the cold run. Over the last 16 cycles that term falls by 0.017 ps in the cold run, the whole difference between the two figures, and it runs against the step's own tail, which rises. The cold start is still relaxing along the loop's slow pole when it steps, and that relaxation lowers its settling error. A settled start leaves the step's own tail alone, which at typical reads 0.1447 ps over the last 16 cycles of the 0.5 us step run, so the bench keeps its cold start.
