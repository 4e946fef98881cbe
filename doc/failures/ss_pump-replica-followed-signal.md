# ss_pump: trim loop followed the held signal

The replica source copies the n side through the PMOS load while the replica sink copies the n side feedback device directly, and with equal device ratios these two paths differed by a factor of two in small-signal gain. The replica then carried part of the signal, so the trim loop added gain within about 20 ns and the DC transconductance (31 uA/V) differed from the transconductance of a single pulse (23 uA/V). The PMOS output and replica copies were widened from 0.5 um to 0.65 um so that both paths have the same signal gain, which brings the two figures within 5 to 8% of each other.
