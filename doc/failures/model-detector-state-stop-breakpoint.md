# Model fit: detector runs resumed from a saved state

The fit's detector lead runs resume from the state that the phase run saves with ngspice's `snsave`. Two versions of this read other held values than whole runs.

## Stop at a time

The first version paused the phase run with `stop when time > 11.5n`. At typical the resumed lead runs then held 16 to 24 uV off the whole runs, and the slope at the held zero read 2.6e-5 low (`runs/gaincpu/snaptest`, first try, schematic). The time stop sets a breakpoint at 11.5 ns, so the phase run stepped onto it and every later step fell elsewhere than in the whole runs.

The phase run now pauses with `stop after 7360`, a count of time points, which leaves the steps alone. Its time points then match the whole phase run's, and at typical the resumed lead runs hold within 0.02 uV of the whole runs, with the slope within 1e-8.

## Devices at 27 C

At -40 and 125 C the resumed lead runs read leads and held values far from the whole runs, and the loop-gain bench's bandwidth moved from 4.447 to 4.235 MHz at typical and -40 C, and from 2.928 to 3.774 MHz at 125 C (`runs/gaincpu/stale/after_typ_t-40`, `after_typ_t125`, schematic). `snload` sets the devices up before it loads the state, at ngspice's default of 27 C, and `resume` does not set them up again at the state's temperature. At 27 C this did not show.

The lead runs now write the MIM model's `tc1` back unchanged with `altermod` after `snload`, which makes ngspice set every device up again at the loaded state's temperature. Both runs print a hold MIM's capacitance, which follows the temperature, and a lead run that reads another value than the phase run fails the fit. At typical and -40 C the resumed runs then hold within 0.01 uV of the whole runs, with the slope within 2e-8 (`runs/gaincpu/snaptest_cold`, schematic).
