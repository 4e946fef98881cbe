# tune_monitor: out_of_window glitched high at power-up

The upper window stage is clamped low while off, so its inverted flag was high at the instant `monitor_en` rose and `out_of_window` pulsed high for about 40 ns with `vctrl` inside the window (schematic, typ_1p20V_27C). An RC of 450k `rhigh` and 0.3 pF now holds both outputs low for 85 to 120 ns after `monitor_en` rises, longer than the tails take to settle.
