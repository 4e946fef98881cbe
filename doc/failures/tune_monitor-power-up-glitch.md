# tune_monitor: out_of_window glitched high at power-up

The upper window stage is clamped low while off, so its inverted flag is high at the instant `monitor_en` rises. Without blanking, `out_of_window` pulsed high for 55 ns with `vctrl` at 0.6 V, well inside the window (schematic, typ_1p20V_27C). An RC of 450k `rhigh` and 0.3 pF now holds both outputs low for 60 to 170 ns after `monitor_en` rises, longer than the tails take to settle, and the bench counts any such glitch in `wrong_outputs`.
