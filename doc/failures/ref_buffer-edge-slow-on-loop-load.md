# ref_buffer: sampling edge over 30 ps at slow on the loop's load

With the loop's own load on `ref` (the sampler, pulser, pfd and phase monitor behind 20 fF of wire, `benches/edge.sp`), the 10 to 90% rise at 0.6 V peak to peak read 30.13 ps on the schematic and 30.42 ps on the first extracted layout at slow_1p14V_125C, against 30 (runs/first_layout). The block bench's 40 fF and three inverters had hidden this. A wider XP5 alone helped little, because its gate then slowed the fall of `xd`: 72 um gave 28.76 ps and 80 um 28.47 ps, and a wider XN4 without a wider XP3 slowed `xb` instead (schematic, on a copy without junction areas for the resized devices, runs/sizing). XP5 is now 80 um in 32 fingers of 2.5 um, XN4 36 um and XP3 12 um, which gives 27.76 ps on the schematic (runs/edge/schematic_slow_1p14V_125C) and 27.35 ps extracted (runs/signoff_ref_buffer). Wider still, the schematic saturated near 27.5 ps, because the slow crystal slope sets the fall of `x` and each stage sharpens it only about 2.5 times.
