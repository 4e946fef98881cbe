# ss_pump: dump node followed the signal and raised the gain

The charge per pulse gave 14 uA/V while the DC gain was 11 uA/V. The dump follower has a 25 kOhm output resistance at 2 uA a tail, so the signal current into dump moved it by a few mV, and the steered nodes carried that difference into vctrl at each edge. Doubling the follower tails and narrowing the switches halved the error, and the degeneration resistor was then set from the charge measurement.
