# ss_pump: gate filter diluted the held value

A 60 kOhm `rhigh` in series with each input gate was tried, to keep the 6.4 GHz tracked swing off the pair. The gates then hold a filtered copy of the tank, which shares its charge with the 5 fF hold after the switch opens, so the held amplitude fell from 386 to 264 mV at slow (timing runs in `runs/pump/track0_slow` and `runs/pump/rc_slow`), a 32% loss of detector gain. The ratio of tracked to held gain stayed at 0.90 (`benches/pump_tracking.py`, `runs/pump/rc_slow`), because the input common mode, not the tracked swing, made the difference (`ss_pump-common-mode-to-output.md`). The filter was dropped.
