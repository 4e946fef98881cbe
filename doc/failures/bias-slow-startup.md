# bias: start-up kick throttled by the core diode

The first start-up device discharged `pgate` into `ngate`, so its current was limited by the NMOS diode and fell as `ngate` rose, and the start-up took 133 ns at typ_1p20V_27C (schematic, benches/blocks/bias.sp). The kick now discharges `pgate` into the source of the K = 4 device, and a smaller detector holds it on until `ngate` is close to its final value. Start-up now takes 10 to 47 ns over the corners, and the kick is reverse biased once the core runs.
