# spur: the fit stepped at the tuning's gain, and a sample passed its time-out

In the clean-clone CI run of 5aea445, mismatch sample 3 at fast had not finished after the bench's 30 minutes, so `spur_held_spread` read no value there and the configuration ended SIGNOFF FAIL. Its first fit run, on band 8, read 6.3016 GHz, the fit moved to band 7, and the next six runs closed the frequency error by only about half each: 6.3906, 6.3952, 6.3980, 6.3993, 6.3996 and 6.3998 GHz. The seven fit runs took 22 minutes of wall time at a load average of 14, and the closed run did not finish. The other eight samples took 5 or 6 runs and 19 to 25 minutes.

Cause: each fit run stepped the control level by the frequency error over the tuning's gain, measured at mid-window on the oscillator bench's deck (256 to 282 MHz/V). Near the lock point the fit runs' frequency moved at 138 to 178 MHz/V on band 7 at fast, and at 154 to 168 MHz/V on band 9 at typical (sample 2), 0.5 to 0.65 of it, so a step left about half the error. Why the closed deck's slope is lower than the tuning's was not examined.

Fix: the level step uses the secant of the latest two fit runs on the band whose frequencies lie at least 1 MHz apart (ten times the read's scatter at one level) and within 0.3 to 1.5 of the tuning's gain, and the tuning's gain otherwise (`fit_gain` in `benches/spur.py`, tested in `tests/test_spur.py`). A first version also took the first fit run into the secant; at fast, sample 1, its first two runs gave 86.6 MHz/V and sent the third run 18 MHz below the target (signoff sim of `spur` at fast, runs/spur_fast_check). The first run starts at crystal delay 0 and reads its frequency over a window that ends near 10.3 ns, against 15.1 to 15.3 ns for the later runs, so it is left out. The spur bench's time-out is 45 minutes; the fit stays limited to eight runs by count.
